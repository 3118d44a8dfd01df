* the pll's port list as the loop deck drives it, with a continuation line
.subckt pll ref b4 b3 b2 b1 b0 trim2 trim1 trim0 nc3 a1 a0 run ring_en pfd_en
+ cpi_en cpp_en iso frc1 frc0 bias_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fdiv vdd vss
R1 ref vss 1k
.ends pll
