case 4: level held by a floating gate-feeding node
* A static NAND2 with its pull-up on A missing. At (A,B) = (0,1) no device drives Y,
* which should be 1. Vectors at the cell pins, one per period after a settling period.
* The high copy reaches (0,1) from (0,0), which left Y at 1.
* The low copy reaches (0,1) from (1,1), which left Y at 0.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $CORNER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=$VDD period={$PERIOD_NS*1n} ramp={$EDGE_PS*1p/0.6} wire={$LOAD_WIRE_FF*1f}
.temp $TEMP

* Copy period to a vector, because braced times in .control see vectors, not parameters.
.csparam period={period}

.subckt nand2_no_pullup_a A B Y VDD VSS
XPB Y B VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNA Y A stack VSS sg13_lv_nmos w=0.60u l=0.13u
XNB stack B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends

VSUPPLY vdd 0 {vdd}

* ramps at the driver inputs, the complement of the pin vectors
* high copy (1,1), (0,0), (0,1)
VAH ramp_ah 0 pwl(0 0 {period} 0 {period+ramp} {vdd})
VBH ramp_bh 0 pwl(0 0 {period} 0 {period+ramp} {vdd} {2*period} {vdd} {2*period+ramp} 0)
* low copy (0,0), (1,1), (0,1)
VAL ramp_al 0 pwl(0 {vdd} {period} {vdd} {period+ramp} 0 {2*period} 0 {2*period+ramp} {vdd})
VBL ramp_bl 0 pwl(0 {vdd} {period} {vdd} {period+ramp} 0)

XDAH ah ramp_ah vdd 0 sg13g2_inv_1
XDBH bh ramp_bh vdd 0 sg13g2_inv_1
XCELLH ah bh yh vdd 0 nand2_no_pullup_a
XRH read_h yh vdd 0 sg13g2_inv_1
CWH yh 0 {wire}

XDAL al ramp_al vdd 0 sg13g2_inv_1
XDBL bl ramp_bl vdd 0 sg13g2_inv_1
XCELLL al bl yl vdd 0 nand2_no_pullup_a
XRL read_l yl vdd 0 sg13g2_inv_1
CWL yl 0 {wire}

* Give the run as a card, because a tran command in .control takes no expression.
.tran 1p {3*period}

.control
run

* levels one period after each vector
meas tran high_before find v(yh) at={2*period}
meas tran high_floating find v(yh) at={3*period}
meas tran high_read find v(read_h) at={3*period}
meas tran low_before find v(yl) at={2*period}
meas tran low_floating find v(yl) at={3*period}
meas tran low_read find v(read_l) at={3*period}
.endc
.end
