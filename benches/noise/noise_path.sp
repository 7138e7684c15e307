ptap noise: device noise of the edge detector, combiner and output buffer at the cycle's bias points
* Every node is measured as a Norton current, held at a fraction of vdd (level)
* through a noiseless 1 ohm sense resistor, with the block's inputs at the levels of that
* instant.
.include header.sp
.include netlist.sp

.param trimop=0.3
.param level=0.5

* BENCH LEVELS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vvn vnsrc 0 {trimop}
Vhold held 0 {level*vdd}

* EDGE DETECTOR, TAP JUST RISEN, REPLICA STILL HIGH
Xea hi 0 vnsrc 0 0 0 0 0 0 ea_pulse ea_trig vdd 0 ptap_edge
Rxr xea.xr hi 1 noisy=0
Rpb xea.pb held 1 noisy=0
Ipb 0 xea.pb dc 0 ac 1

* COMBINER, ONE PULSE HIGH
Xca hi 0 0 0 0 0 0 0 0 0 ca_comb vdd 0 ptap_comb
Rwired xca.wired held 1 noisy=0
Iwired 0 xca.wired dc 0 ac 1
Xcb hi 0 0 0 0 0 0 0 0 0 cb_comb vdd 0 ptap_comb
Rcomb cb_comb held 1 noisy=0
Icomb 0 cb_comb dc 0 ac 1

* OUTPUT BUFFER, COMB JUST RISEN
Xo1 hi o1_out vdd 0 ptap_outbuf
Rs1 xo1.s1 held 1 noisy=0
Is1 0 xo1.s1 dc 0 ac 1
Xo2 hi o2_out vdd 0 ptap_outbuf
Rs2 xo2.s2 held 1 noisy=0
Is2 0 xo2.s2 dc 0 ac 1
Xo3 hi o3_out vdd 0 ptap_outbuf
Rs3 xo3.s3 held 1 noisy=0
Is3 0 xo3.s3 dc 0 ac 1

.options sparse
.control
set noaskquit
* KLU breaks .noise, so the deck runs on Sparse 1.3.
noise v(xea.pb,held) Ipb dec 3 10k 100g
setplot previous
wrdata noise_pb.dat inoise_spectrum
noise v(xca.wired,held) Iwired dec 3 10k 100g
setplot previous
wrdata noise_wired.dat inoise_spectrum
noise v(cb_comb,held) Icomb dec 3 10k 100g
setplot previous
wrdata noise_comb.dat inoise_spectrum
noise v(xo1.s1,held) Is1 dec 3 10k 100g
setplot previous
wrdata noise_s1.dat inoise_spectrum
noise v(xo2.s2,held) Is2 dec 3 10k 100g
setplot previous
wrdata noise_s2.dat inoise_spectrum
noise v(xo3.s3,held) Is3 dec 3 10k 100g
setplot previous
wrdata noise_s3.dat inoise_spectrum
echo PTAP_END
.endc
.end
