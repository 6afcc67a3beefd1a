* expect clean
* An antenna cell: two diodes from the pin to the rails, which conduct nothing at switch level.
.SUBCKT antenna_diodes A VDD VSS
*.PININFO A:I VDD:B VSS:B
DN VSS A dantenna w=0.78u l=0.78u
DP A VDD dpantenna w=1.05u l=1.34u
.ENDS
