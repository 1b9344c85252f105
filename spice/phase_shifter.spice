* phase_shifter: 5.8 GHz injection-locked phase shifter, top level

.subckt phase_shifter vdd vss rf_in vtune code_i code_q enable out_p out_n
Xbias vdd enable bias_n bias_p vss bias
Xcontrol vdd vss enable code_i code_q i_straight i_cross q_straight q_cross control

* core
Xinjector vdd rf_in tank_p tank_n bias_n bias_p vss injector
Xcoil tank_p tank_n tap coil
Xoscillator vdd vtune tank_p tank_n tap bias_n vss oscillator
Xbuffer vdd tank_p tank_n buf_p buf_n bias_n bias_p vss buffer
Xpolyphase buf_p buf_n i_p i_n q_p q_n vss polyphase
Xselector vdd i_p i_n q_p q_n i_straight i_cross q_straight q_cross out_p out_n bias_n bias_p vss selector

* Estimated wire loads, one instance a block, so that a drawn block drops its own line.
Xwires_selector out_p out_n vss wires_selector
Xwires_bias bias_n bias_p vss wires_bias
.ends phase_shifter
