.subckt sopar VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xstart EN VBG PB BOOST ENB VDD VSS sopar_start
xopamp A B VBG PB BOOST ENB VDD VSS sopar_opamp
xpwl PB NB ENB VDD VSS sopar_pwl
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 S4 S3 S2 S1 S0 VDD VSS sopar_trim
xcore VBG A B NB S4 S3 S2 S1 S0 VREF VSS sopar_core
.ends sopar
