* Estimated wire loads of the schematic, before layout

* outputs run to the pads
.subckt wires_selector out_p out_n vss
Xout_p out_p vss cparasitic C=50f
Xout_n out_n vss cparasitic C=50f
.ends wires_selector

* bias lines cross the whole core
.subckt wires_bias bias_n bias_p vss
Xbias_n bias_n vss cparasitic C=100f
Xbias_p bias_p vss cparasitic C=100f
.ends wires_bias
