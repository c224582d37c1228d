* csa_shaper operating point of the output buffer
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}

.control
save @m.xdut.xsh.xf.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xsh.x) v(xdut.xsh.g) v(xdut.xsh.n3) v(out)
save @m.xdut.xsh.xfs.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xsh.xfs.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xdut.xsh.xf.msky130_fd_pr__nfet_01v8_lvt[gds] v(vdd)
op
let buffer_ua = 1e6 * @m.xdut.xsh.xf.msky130_fd_pr__nfet_01v8_lvt[id]
let x_v = v(xdut.xsh.x)
let g_v = v(xdut.xsh.g)
let n3_v = v(xdut.xsh.n3)
let out_v = v(out)

* closed-form local loop gain in its flat band: the sink's gm, times the drain
* resistance (XRX's voltage over its current, with the follower's own output
* conductance in parallel), times the divider of XCX onto the sink's gate.
* 1.12 pF is XCX, 22 um by 22 um at 2 fF/um2 with 0.19 fF/um of edge.
let gm_sink_us = 1e6 * @m.xdut.xsh.xfs.msky130_fd_pr__nfet_01v8_lvt[gm]
let cgg_sink_ff = 1e15 * @m.xdut.xsh.xfs.msky130_fd_pr__nfet_01v8_lvt[cgg]
let rx = (v(vdd) - v(xdut.xsh.x)) / @m.xdut.xsh.xf.msky130_fd_pr__nfet_01v8_lvt[id]
let rx_kohm = rx / 1e3
let r_drain = 1 / (1 / rx + @m.xdut.xsh.xf.msky130_fd_pr__nfet_01v8_lvt[gds])
let divider = 1.12e-12 / (1.12e-12 + cgg_sink_ff * 1e-15)
let loop_closed_form_db = 20 * log10(gm_sink_us * 1e-6 * r_drain * divider)
print buffer_ua x_v g_v n3_v out_v gm_sink_us cgg_sink_ff rx_kohm loop_closed_form_db
.endc
.end
