* Bamvel column sense path
.subckt bamvel CLK RST_N READ WRITE DIN SEL0 SEL0_N SEL1 SEL1_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL_EN DOUT DOUT_N VDD VDD_SEQUENCER VSS

* sequencer on its own supply
xsequencer CLK RST_N READ WRITE DIN pre_n isolate az pa_en eq WL_EN sae we wdata VDD_SEQUENCER VSS sequencer

* selected column and its dummy, whose wordlines stay low
xcolumn bl0 blb0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_n VDD VSS column
xdummy bl1 blb1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pre_n VDD VSS column

* mux, write driver and sense amplifier
xcolmux bl0 blb0 bl1 blb1 SEL0 SEL0_N SEL1 SEL1_N sbl sblb VDD VSS colmux
xwdriver sbl sblb we wdata VDD VSS wdriver
xsense sbl sblb isolate az pa_en eq sae DOUT DOUT_N VDD VSS sense_amp
.ends bamvel
