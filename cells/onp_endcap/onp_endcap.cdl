* onp_endcap: end-cap and tap slice with a decoupling NMOS, and the carry C fed through on Metal3
.SUBCKT onp_endcap C VDD VSS
*.PININFO C:B VDD:B VSS:B
* Gate on VDD, source, drain and bulk on VSS
MDECAP VSS VDD VSS VSS sg13_lv_nmos W=1.8u L=0.13u
.ENDS
