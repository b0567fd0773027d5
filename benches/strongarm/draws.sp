strongarm threshold shifts drawn by the mismatch model
.param cm=1.4
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 0
vcm cm 0 {cm}
vinp INP cm dc 0
vinn cm INN dc 0
xdut VDD VSS CLK INP INN OUTP OUTN strongarm
cloadp OUTP 0 10f
cloadn OUTN 0 10f
.control
set numdgt=8
op

* threshold shift of side p less side q of each pair, in mV
let pair_mv = 1000 * (@m.xdut.xinp.msky130_fd_pr__nfet_g5v0d10v5[delvto] - @m.xdut.xinq.msky130_fd_pr__nfet_g5v0d10v5[delvto])
let nlatch_mv = 1000 * (@m.xdut.xnlp.msky130_fd_pr__nfet_g5v0d10v5[delvto] - @m.xdut.xnlq.msky130_fd_pr__nfet_g5v0d10v5[delvto])
let platch_mv = 1000 * (@m.xdut.xplp.msky130_fd_pr__pfet_g5v0d10v5[delvto] - @m.xdut.xplq.msky130_fd_pr__pfet_g5v0d10v5[delvto])
print pair_mv nlatch_mv platch_mv
.endc
.end
