.subckt rx_slice padp padn clkin q0 q1 clk312 vcc vdd gnd
xbias iref ib0 ib1 vcc vdd gnd bias
xconvert0 s0p s0n d0 ib0 vcc vdd gnd cml_to_cmos
xconvertclk ckp ckn
+ clk125 ib1 vcc vdd gnd cml_to_cmos
xtspc0 d0 clk125 load q0 q1 q2 q3 vdd gnd tspc_demux14
xcmosdivide clk125 load clk312 vdd gnd cmos_divider
xcs0p s0p gnd cparasitic c=15f
xcclk125 clk125 gnd cparasitic c=40f                  ; clock spine
xcload load gnd cparasitic c=40f
xcq0 q0 gnd cparasitic c=10f
.ends rx_slice
