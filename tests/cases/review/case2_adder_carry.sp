case 2: carry of the 8T adders onp_fa8 and onp_fa8n
* Vectors (A,B,CI) at the cell pins, one per period after a settling period.
* onp_fa8 sees (1,0,0), (0,1,1), (0,0,1), so CO is 0, 1, 0.
* onp_fa8n sees (0,0,0), (1,0,0), (1,1,0), so CO is 0, 0, 1.
* The run repeats with every adder device four times wider.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $CORNER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=$VDD period={$PERIOD_NS*1n} ramp={$EDGE_PS*1p/0.6} wire={$LOAD_WIRE_FF*1f} scale=1
.temp $TEMP

* Copy period to a vector, because braced times in .control see vectors, not parameters.
.csparam period={period}

* 3T XOR: inverter whose PMOS source is input B, plus a PMOS pass device from A gated by B
* The inverter NMOS has the least width, so the pass device wins their fight at (1,0).
.subckt onp_xor2pt3_1 A B Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w={0.15u*scale} l=0.13u
XP Y A B VDD sg13_lv_pmos w={0.50u*scale} l=0.13u
XPASS Y B A VDD sg13_lv_pmos w={1.00u*scale} l=0.13u
.ends

* 3T XNOR: inverter whose NMOS source is input B, plus an NMOS pass device from A gated by B
* The inverter PMOS has the least width, so the pass device wins their fight at (0,1).
.subckt onp_xnor2pt3_1 A B Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w={0.15u*scale} l=0.13u
XN Y A B VSS sg13_lv_nmos w={0.30u*scale} l=0.13u
XPASS Y B A VSS sg13_lv_nmos w={0.50u*scale} l=0.13u
.ends

* 2T carry mux: NMOS passes D1 when S is 1, PMOS passes D0 when S is 0
.subckt onp_mux2pt2_1 S D0 D1 Y VDD VSS
XN Y S D1 VSS sg13_lv_nmos w={0.50u*scale} l=0.13u
XP Y S D0 VDD sg13_lv_pmos w={0.75u*scale} l=0.13u
.ends

* H = A xor B selects CI when 1 and A when 0
.subckt onp_fa8 A B CI S CO VDD VSS
XH A B H VDD VSS onp_xor2pt3_1
XS H CI S VDD VSS onp_xor2pt3_1
XC H A CI CO VDD VSS onp_mux2pt2_1
.ends

* H = A xnor B selects A when 1 and CI when 0
.subckt onp_fa8n A B CI S CO VDD VSS
XH A B H VDD VSS onp_xnor2pt3_1
XS H CI S VDD VSS onp_xnor2pt3_1
XC H CI A CO VDD VSS onp_mux2pt2_1
.ends

VSUPPLY vdd 0 {vdd}

* ramps at the driver inputs, the complement of the pin vectors
VA8 ramp_a8 0 pwl(0 0 {period} 0 {period+ramp} {vdd})
VB8 ramp_b8 0 pwl(0 {vdd} {period} {vdd} {period+ramp} 0 {2*period} 0 {2*period+ramp} {vdd})
VC8 ramp_c8 0 pwl(0 {vdd} {period} {vdd} {period+ramp} 0)
VAN ramp_an 0 pwl(0 {vdd} {period} {vdd} {period+ramp} 0)
VBN ramp_bn 0 pwl(0 {vdd} {2*period} {vdd} {2*period+ramp} 0)
VCN ramp_cn 0 {vdd}

* onp_fa8
XDA8 a8 ramp_a8 vdd 0 sg13g2_inv_1
XDB8 b8 ramp_b8 vdd 0 sg13g2_inv_1
XDC8 c8 ramp_c8 vdd 0 sg13g2_inv_1
XFA8 a8 b8 c8 sum8 carry8 vdd 0 onp_fa8
XRS8 read_sum8 sum8 vdd 0 sg13g2_inv_1
CWS8 sum8 0 {wire}
XRC8 read_carry8 carry8 vdd 0 sg13g2_inv_1
CWC8 carry8 0 {wire}

* onp_fa8n
XDAN an ramp_an vdd 0 sg13g2_inv_1
XDBN bn ramp_bn vdd 0 sg13g2_inv_1
XDCN cn ramp_cn vdd 0 sg13g2_inv_1
XFAN an bn cn sumn carryn vdd 0 onp_fa8n
XRSN read_sumn sumn vdd 0 sg13g2_inv_1
CWSN sumn 0 {wire}
XRCN read_carryn carryn vdd 0 sg13g2_inv_1
CWCN carryn 0 {wire}

* Give the run as a card, because a tran command in .control takes no expression.
.tran 1p {3*period}

.control
run

* levels one period after each vector
meas tran fa8_h find v(xfa8.h) at={3*period}
meas tran fa8_carry_before find v(carry8) at={2*period}
meas tran fa8_carry find v(carry8) at={3*period}
meas tran fa8_carry_read find v(read_carry8) at={3*period}
meas tran fa8n_h find v(xfan.h) at={3*period}
meas tran fa8n_carry_before find v(carryn) at={2*period}
meas tran fa8n_carry find v(carryn) at={3*period}
meas tran fa8n_carry_read find v(read_carryn) at={3*period}

* every adder device four times wider
alterparam scale=4
reset
run
meas tran fa8_h_wide find v(xfa8.h) at={3*period}
meas tran fa8_carry_wide find v(carry8) at={3*period}
meas tran fa8n_h_wide find v(xfan.h) at={3*period}
meas tran fa8n_carry_wide find v(carryn) at={3*period}
.endc
.end
