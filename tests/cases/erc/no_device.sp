* expect clean
* A filler: rails and nothing else, which the rule reads and finds no gate-feeding node in.
.SUBCKT no_device VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
