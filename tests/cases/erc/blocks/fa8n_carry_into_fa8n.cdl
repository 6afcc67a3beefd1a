* expect C1 XLOW.CO XHIGH.CI
* One onp_fa8n's stated-swing CO on the CI of the next, which reaches its sum XNOR's channel and its mux.
.SUBCKT adder2 A0 B0 A1 B1 CI S0 S1 CO VDD VSS
*.PININFO A0:I B0:I A1:I B1:I CI:I S0:O S1:O CO:O VDD:B VSS:B
XLOW A0 B0 CI S0 C1 VDD VSS / onp_fa8n
XHIGH A1 B1 C1 S1 CO VDD VSS / onp_fa8n
.ENDS
