* expect clean
* Two kit inverters restore one onp_fa8n's CO to full swing before it reaches the next CI.
.SUBCKT adder2 A0 B0 A1 B1 CI S0 S1 CO VDD VSS
*.PININFO A0:I B0:I A1:I B1:I CI:I S0:O S1:O CO:O VDD:B VSS:B
XLOW A0 B0 CI S0 C1 VDD VSS / onp_fa8n
XINVERT C1N C1 VDD VSS sg13g2_inv_1
XRESTORE C1R C1N VDD VSS sg13g2_inv_1
XHIGH A1 B1 C1R S1 CO VDD VSS / onp_fa8n
.ENDS
