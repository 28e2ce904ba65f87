.subckt sopar VDD VSS EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xstart EN VBG A B PB ENB DIP VDD VSS sopar_start
xclock ENB CHOP PB P1 P1B P2 P2B VDD VSS sopar_clock
xopamp A B VBG PB ENB DIP CHOP DIP P1 P1B P2 P2B VDD VSS sopar_opamp
xpwl PB NB ENB VDD VSS sopar_pwl
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD VSS sopar_trim
xcore VBG A B NB T5 T4 T3 T2 T1 VREF VSS sopar_core
.ends sopar
