case 3: load that a conducting 2T mux puts on the inverter driving its data input
* The mux selects D1 throughout. D1 is 0, 1, 0 at the pin, one value per period
* after a settling period. The mux output carries 50 fF in the loaded copy and nothing
* in the open copy, which sees only the capacitance a pin table would list. The model
* copy drives D1 of a loaded mux from an ideal source that follows the open driver, as a
* timing model composes the driver's arc with the mux's arc. The direct copy puts the
* 50 fF on the driver itself.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $CORNER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=$VDD period={$PERIOD_NS*1n} ramp={$EDGE_PS*1p/0.6}
.temp $TEMP

* Copy period to a vector, because braced times in .control see vectors, not parameters.
.csparam period={period}

* 2T carry mux: NMOS passes D1 when S is 1, PMOS passes D0 when S is 0
.subckt onp_mux2pt2_1 S D0 D1 Y VDD VSS
XN Y S D1 VSS sg13_lv_nmos w=0.50u l=0.13u
XP Y S D0 VDD sg13_lv_pmos w=0.75u l=0.13u
.ends

VSUPPLY vdd 0 {vdd}

* ramps at the driver inputs, the complement of the pin vectors
VDATA ramp_data 0 pwl(0 {vdd} {period} {vdd} {period+ramp} 0 {2*period} 0 {2*period+ramp} {vdd})
VSELECT ramp_select 0 0
VZERO ramp_zero 0 {vdd}

* loaded copy, with a zero-volt source to measure the charge into D1
XDL drive_loaded ramp_data vdd 0 sg13g2_inv_1
VML drive_loaded data_loaded 0
XSL select_loaded ramp_select vdd 0 sg13g2_inv_1
XZL zero_loaded ramp_zero vdd 0 sg13g2_inv_1
XMUXL select_loaded zero_loaded data_loaded out_loaded vdd 0 onp_mux2pt2_1
CLOAD out_loaded 0 50f

* open copy
XDO drive_open ramp_data vdd 0 sg13g2_inv_1
VMO drive_open data_open 0
XSO select_open ramp_select vdd 0 sg13g2_inv_1
XZO zero_open ramp_zero vdd 0 sg13g2_inv_1
XMUXO select_open zero_open data_open out_open vdd 0 onp_mux2pt2_1

* model copy
EMODEL data_model 0 drive_open 0 1
XSM select_model ramp_select vdd 0 sg13g2_inv_1
XZM zero_model ramp_zero vdd 0 sg13g2_inv_1
XMUXM select_model zero_model data_model out_model vdd 0 onp_mux2pt2_1
CMODEL out_model 0 50f

* direct copy
XDD drive_direct ramp_data vdd 0 sg13g2_inv_1
CDIRECT drive_direct 0 50f

* Give the run as a card, because a tran command in .control takes no expression.
.tran 1p {3*period}

.control
run

* driver delay, ramp 50% to driver output 50%
let half = 0.5 * v(vdd)[0]
meas tran rise_loaded trig v(ramp_data) val=half fall=1 targ v(drive_loaded) val=half rise=1
meas tran fall_loaded trig v(ramp_data) val=half rise=1 targ v(drive_loaded) val=half fall=1
meas tran rise_open trig v(ramp_data) val=half fall=1 targ v(drive_open) val=half rise=1
meas tran fall_open trig v(ramp_data) val=half rise=1 targ v(drive_open) val=half fall=1
meas tran rise_direct trig v(ramp_data) val=half fall=1 targ v(drive_direct) val=half rise=1
meas tran fall_direct trig v(ramp_data) val=half rise=1 targ v(drive_direct) val=half fall=1

* path delay to the mux output
* Take the output at a quarter of VDD, about half its swing, because the NMOS passes a 1
* only to about VDD - Vtn.
let quarter = 0.25 * v(vdd)[0]
meas tran path_rise_loaded trig v(ramp_data) val=half fall=1 targ v(out_loaded) val=quarter rise=1
meas tran path_fall_loaded trig v(ramp_data) val=half rise=1 targ v(out_loaded) val=quarter fall=1
meas tran path_rise_model trig v(ramp_data) val=half fall=1 targ v(out_model) val=quarter rise=1
meas tran path_fall_model trig v(ramp_data) val=half rise=1 targ v(out_model) val=quarter fall=1
meas tran out_high_loaded find v(out_loaded) at={2*period}

* charge into D1 over each edge's period
meas tran charge_rise_loaded integ i(vml) from={period} to={2*period}
meas tran charge_fall_loaded integ i(vml) from={2*period} to={3*period}
meas tran charge_rise_open integ i(vmo) from={period} to={2*period}
meas tran charge_fall_open integ i(vmo) from={2*period} to={3*period}

let vdd_level = v(vdd)[0]
let driver_rise_open_ps = rise_open * 1e12
let driver_fall_open_ps = fall_open * 1e12
let driver_rise_loaded_ps = rise_loaded * 1e12
let driver_fall_loaded_ps = fall_loaded * 1e12
let driver_rise_direct_ps = rise_direct * 1e12
let driver_fall_direct_ps = fall_direct * 1e12
let path_rise_loaded_ps = path_rise_loaded * 1e12
let path_fall_loaded_ps = path_fall_loaded * 1e12
let path_rise_model_ps = path_rise_model * 1e12
let path_fall_model_ps = path_fall_model * 1e12
let input_cap_open_ff = 0.5 * (charge_rise_open - charge_fall_open) / vdd_level * 1e15
let input_cap_loaded_ff = 0.5 * (charge_rise_loaded - charge_fall_loaded) / vdd_level * 1e15
echo "driver_rise_open_ps = $&driver_rise_open_ps"
echo "driver_fall_open_ps = $&driver_fall_open_ps"
echo "driver_rise_loaded_ps = $&driver_rise_loaded_ps"
echo "driver_fall_loaded_ps = $&driver_fall_loaded_ps"
echo "driver_rise_direct_ps = $&driver_rise_direct_ps"
echo "driver_fall_direct_ps = $&driver_fall_direct_ps"
echo "path_rise_loaded_ps = $&path_rise_loaded_ps"
echo "path_fall_loaded_ps = $&path_fall_loaded_ps"
echo "path_rise_model_ps = $&path_rise_model_ps"
echo "path_fall_model_ps = $&path_fall_model_ps"
echo "input_cap_open_ff = $&input_cap_open_ff"
echo "input_cap_loaded_ff = $&input_cap_loaded_ff"
.endc
.end
