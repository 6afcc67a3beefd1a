case 1: 3T XOR output on the select of the 2T carry mux
* Vectors at the cell pins, one per period after a settling period.
* XOR (A,B) = (1,1), (0,1), (0,0). The mux data input selected by 0 is 0 and the one
* selected by 1 is 1, so the mux output is 1 in the second period and 0 in the third.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $CORNER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=$VDD period={$PERIOD_NS*1n} ramp={$EDGE_PS*1p/0.6} wire={$LOAD_WIRE_FF*1f}
.temp $TEMP

* Copy period to a vector, because braced times in .control see vectors, not parameters.
.csparam period={period}

* 3T XOR: inverter whose PMOS source is input B, plus a PMOS pass device from A gated by B
* The inverter NMOS has the least width, so the pass device wins their fight at (1,0).
.subckt onp_xor2pt3_1 A B Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP Y A B VDD sg13_lv_pmos w=0.50u l=0.13u
XPASS Y B A VDD sg13_lv_pmos w=1.00u l=0.13u
.ends

* 2T carry mux: NMOS passes D1 when S is 1, PMOS passes D0 when S is 0
.subckt onp_mux2pt2_1 S D0 D1 Y VDD VSS
XN Y S D1 VSS sg13_lv_nmos w=0.50u l=0.13u
XP Y S D0 VDD sg13_lv_pmos w=0.75u l=0.13u
.ends

VSUPPLY vdd 0 {vdd}

* ramps at the driver inputs, the complement of the pin vectors
VA ramp_a 0 pwl(0 0 {period} 0 {period+ramp} {vdd})
VB ramp_b 0 pwl(0 0 {2*period} 0 {2*period+ramp} {vdd})
VS ramp_s 0 pwl(0 {vdd} {period} {vdd} {period+ramp} 0 {2*period} 0 {2*period+ramp} {vdd})
VZERO ramp_zero 0 {vdd}
VONE ramp_one 0 0

* XOR output on the mux select
XDA1 a1 ramp_a vdd 0 sg13g2_inv_1
XDB1 b1 ramp_b vdd 0 sg13g2_inv_1
XXOR1 a1 b1 select1 vdd 0 onp_xor2pt3_1
XD01 zero1 ramp_zero vdd 0 sg13g2_inv_1
XD11 one1 ramp_one vdd 0 sg13g2_inv_1
XMUX1 select1 zero1 one1 out1 vdd 0 onp_mux2pt2_1
XR1 read1 out1 vdd 0 sg13g2_inv_1
CW1 out1 0 {wire}

* XOR alone into the sweep's load
XDA2 a2 ramp_a vdd 0 sg13g2_inv_1
XDB2 b2 ramp_b vdd 0 sg13g2_inv_1
XXOR2 a2 b2 y2 vdd 0 onp_xor2pt3_1
XR2 read2 y2 vdd 0 sg13g2_inv_1
CW2 y2 0 {wire}

* mux alone with a full-swing select
XDS3 select3 ramp_s vdd 0 sg13g2_inv_1
XD03 zero3 ramp_zero vdd 0 sg13g2_inv_1
XD13 one3 ramp_one vdd 0 sg13g2_inv_1
XMUX3 select3 zero3 one3 out3 vdd 0 onp_mux2pt2_1
XR3 read3 out3 vdd 0 sg13g2_inv_1
CW3 out3 0 {wire}

* Give the run as a card, because a tran command in .control takes no expression.
.tran 1p {3*period}

.control
run

* levels one period after each vector
meas tran xor_low_on_select find v(select1) at={3*period}
meas tran mux_high find v(out1) at={2*period}
meas tran mux_low find v(out1) at={3*period}
meas tran receiver_out find v(read1) at={3*period}
meas tran xor_low_alone find v(y2) at={3*period}
meas tran mux_alone_high find v(out3) at={2*period}
meas tran mux_alone_low find v(out3) at={3*period}
.endc
.end
