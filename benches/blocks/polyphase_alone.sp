* polyphase_alone: I and Q of the filter at 5.8 GHz, driven as the buffer drives it, into the first stages' load

* buffer output: 200 ohm loads on each side, 0.2 V peak a side
Vdrive drive_p drive_n dc 0 ac 0.4
Ecentre drive_n 0 drive_p 0 -1
Rsource_p drive_p buf_p 200
Rsource_n drive_n buf_n 200

Xdut buf_p buf_n i_p i_n q_p q_n 0 polyphase

* the limiters' first stages and switches, about 50 fF a side
Cload_ip i_p 0 50f
Cload_in i_n 0 50f
Cload_qp q_p 0 50f
Cload_qn q_n 0 50f

.control
set num_threads=1
ac lin 1 5.8g 5.8g
let in = v(buf_p) - v(buf_n)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let iq_phase = real(180 / pi * ph(vq / vi))
let quadrature_error_deg = abs(abs(iq_phase) - 90)
let balance_db = real(20 * log10(mag(vi) / mag(vq)))
let i_peak = real(mag(vi)) / 2
let q_peak = real(mag(vq)) / 2
let pass_ratio = real(mag(vi) / mag(in))
echo "quadrature_error_deg = $&quadrature_error_deg"
echo "balance_db = $&balance_db"
echo "i_peak_v = $&i_peak"
echo "q_peak_v = $&q_peak"
echo "pass_ratio = $&pass_ratio"
echo "iq_phase_deg = $&iq_phase"
.endc
.end
