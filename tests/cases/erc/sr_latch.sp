* expect clean
* expect Q held 11
* expect Q_N held 11
* A set-reset latch of two cross-coupled NAND2 gates with active-low inputs. With both inputs high
* the pair holds either state full swing. With both low, both outputs are high, which is legal for
* this latch and not a fight.
.SUBCKT sr_latch S_N R_N Q Q_N VDD VSS
*.PININFO S_N:I R_N:I Q:O Q_N:O VDD:B VSS:B
MQPS Q S_N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MQPF Q Q_N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MQNS Q S_N MQ VSS sg13_lv_nmos W=0.7u L=0.13u
MQNF MQ Q_N VSS VSS sg13_lv_nmos W=0.7u L=0.13u
MNPR Q_N R_N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MNPF Q_N Q VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MNNR Q_N R_N MN VSS sg13_lv_nmos W=0.7u L=0.13u
MNNF MN Q VSS VSS sg13_lv_nmos W=0.7u L=0.13u
.ENDS
