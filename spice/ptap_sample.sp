* ptap_sample

.subckt ptap_sample tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vctl vhi vlo q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 early late vc_hi vc_lo vdd vss

* INPUT INVERTERS
* tap0 arrives with edges near 5 ps and tap10 with 45 to 65 ps. Mid-supply inverters
* answered the slow edge 11 to 14 ps late and put the whole window early by as much, so
* both inputs meet the same low-threshold inverter, which cancels its own slope delay
* as the detector's input inverters do.
Nck_p clkb tap0 vdd vdd pmos_rvt nfin=1    $ rvt against slvt sets the low threshold
Nck_n clkb tap0 vss vss nmos_slvt nfin=2   $ centres q10 on the in-lock tap10 edge
Nd10_p d10b tap10 vdd vdd pmos_rvt nfin=1  $ copy of the tap0 inverter
Nd10_n d10b tap10 vss vss nmos_slvt nfin=2 $ copy of the tap0 inverter
Cw_clkb clkb vss {cwire}
Cw_d10b d10b vss {cwire}

* CLOCK TREE
Nclk_p clk clkb vdd vdd pmos_lvt nfin=6  $ nine flops and two comparators
Nclk_n clk clkb vss vss nmos_lvt nfin=3  $ nine flops and two comparators
Nwin_p clkw clkb vdd vdd pmos_lvt nfin=2  $ two window flops and a delay
Nwin_n clkw clkb vss vss nmos_lvt nfin=1  $ two window flops and a delay
Cw_clk clk vss {cwire}
Cw_clkw clkw vss {cwire}

* TAP10 PATH
* d10b carries a dummy of the clock tree inverter and d10 comes from a copy of the
* window clock inverter, so tap10 reaches the window flops in step with tap0.
Ndum_p dumo d10b vdd vdd pmos_lvt nfin=6   $ dummy of the clock tree inverter
Ndum_n dumo d10b vss vss nmos_lvt nfin=3   $ dummy of the clock tree inverter
Nt10_p d10 d10b vdd vdd pmos_lvt nfin=2    $ copy of the window clock inverter
Nt10_n d10 d10b vss vss nmos_lvt nfin=1    $ copy of the window clock inverter
Ncap_d10 vss d10 vss vss nmos_lvt nfin=20  $ centres the q10 threshold on the tap0 edge
Cw_dumo dumo vss {cwire}
Cw_d10 d10 vss {cwire}

* WINDOW DELAYS
* Each chain sets one window edge near 20 ps at tt. The edges follow the inverter
* delay over the corners.
Nel1_p e1 d10 vdd vdd pmos_lvt nfin=2 l=42n        $ long, slow on purpose
Nel1_n e1 d10 vss vss nmos_lvt nfin=1 l=42n        $ long, slow on purpose
Nel2_p d10late e1 vdd vdd pmos_lvt nfin=2 l=42n    $ long, slow on purpose
Nel2_n d10late e1 vss vss nmos_lvt nfin=1 l=42n    $ long, slow on purpose
Nlt1_p l1 clkw vdd vdd pmos_lvt nfin=2 l=42n       $ copy of the early chain
Nlt1_n l1 clkw vss vss nmos_lvt nfin=1 l=42n       $ copy of the early chain
Nlt2_p clklate l1 vdd vdd pmos_lvt nfin=2 l=42n    $ copy of the early chain
Nlt2_n clklate l1 vss vss nmos_lvt nfin=1 l=42n    $ copy of the early chain
Cdelay_e1 e1 vss {0.27f*cscale}
Cdelay_l1 l1 vss {0.27f*cscale}
Cw_e1 e1 vss {cwire}
Cw_d10late d10late vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_clklate clklate vss {cwire}

* TAP FLOPS
Xq1 tap1 clk q1 qn1 vdd vss ptap_sample_flop
Xq2 tap2 clk q2 qn2 vdd vss ptap_sample_flop
Xq3 tap3 clk q3 qn3 vdd vss ptap_sample_flop
Xq4 tap4 clk q4 qn4 vdd vss ptap_sample_flop
Xq5 tap5 clk q5 qn5 vdd vss ptap_sample_flop
Xq6 tap6 clk q6 qn6 vdd vss ptap_sample_flop
Xq7 tap7 clk q7 qn7 vdd vss ptap_sample_flop
Xq8 tap8 clk q8 qn8 vdd vss ptap_sample_flop
Xq9 tap9 clk q9 qn9 vdd vss ptap_sample_flop
Xq10 d10 clkw q10 qn10 vdd vss ptap_sample_flop
Cw_qn1 qn1 vss {cwire}
Cw_qn2 qn2 vss {cwire}
Cw_qn3 qn3 vss {cwire}
Cw_qn4 qn4 vss {cwire}
Cw_qn5 qn5 vss {cwire}
Cw_qn6 qn6 vss {cwire}
Cw_qn7 qn7 vss {cwire}
Cw_qn8 qn8 vss {cwire}
Cw_qn9 qn9 vss {cwire}
Cw_qn10 qn10 vss {cwire}

* WINDOW FLOPS
* early samples a delayed tap10, and late samples tap10 with a delayed clock.
* Near its threshold a flop's qn can sit at a ratioed level for the whole clock-high
* phase, so late is inverted from q rather than taken from qn.
Xearly d10late clkw early earlyn vdd vss ptap_sample_flop
Xlate d10 clklate lateq lateqn vdd vss ptap_sample_flop
Nlate_p late lateq vdd vdd pmos_lvt nfin=2  $ same drive as a flop output
Nlate_n late lateq vss vss nmos_lvt nfin=1  $ same drive as a flop output
Cw_earlyn earlyn vss {cwire}
Cw_lateq lateq vss {cwire}
Cw_lateqn lateqn vss {cwire}

* VCTL COMPARATORS
* Each comparator input has a follower of its own, so the kick lands on a driven node
* and vctl sees only the gates of two followers. The references pass through the same
* followers, so their systematic offset drops out of both thresholds.
Rbias vdd nbias {350k*rscale}
Nbias nbias nbias vss vss nmos_lvt nfin=2   $ about 1 uA, a quarter of each follower tail
Cw_nbias nbias vss {cwire}
Xsense_hi vctl sense_hi nbias vdd vss ptap_sample_follow
Xsense_lo vctl sense_lo nbias vdd vss ptap_sample_follow
Xref_hi vhi ref_hi nbias vdd vss ptap_sample_follow
Xref_lo vlo ref_lo nbias vdd vss ptap_sample_follow
Xhi sense_hi ref_hi clk vc_hi vdd vss ptap_sample_compare
Xlo ref_lo sense_lo clk vc_lo vdd vss ptap_sample_compare
Cw_sense_hi sense_hi vss {cwire}
Cw_sense_lo sense_lo vss {cwire}
Cw_ref_hi ref_hi vss {cwire}
Cw_ref_lo ref_lo vss {cwire}

.ends ptap_sample

.subckt ptap_sample_follow in out nbias vdd vss

* UNITY-GAIN FOLLOWER
Nin mirror in tail vss nmos_slvt nfin=128         $ offset near 1.6 mV, low Vgs for 0.27 V
Nout out out tail vss nmos_slvt nfin=128          $ same as Nin
Nmirror mirror mirror deg_in vdd pmos_slvt nfin=64 $ degenerated, so its mismatch adds little
Nload out mirror deg_out vdd pmos_slvt nfin=64    $ same as Nmirror
Rdeg_in vdd deg_in {15k*rscale}
Rdeg_out vdd deg_out {15k*rscale}
Ntail tail nbias vss vss nmos_lvt nfin=8          $ slews a 180 mV vctl step in under 0.5 ns
Cout out vss {5f*cscale}                          $ with the comparator gate, takes the kick
Cw_mirror mirror vss {cwire}
Cw_tail tail vss {cwire}
Cw_deg_in deg_in vss {cwire}
Cw_deg_out deg_out vss {cwire}
.ends ptap_sample_follow

.subckt ptap_sample_flop d clk q qn vdd vss

* DATA STAGE
Nd_p x1 d vdd vdd pmos_lvt nfin=1    $ minimum, one of two fins on the tap
Nc1_p x clk x1 vdd pmos_lvt nfin=1   $ minimum, the low phase is long
Nd_n x d vss vss nmos_lvt nfin=1     $ minimum, one of two fins on the tap
Cw_x1 x1 vss {cwire}
Cw_x x vss {cwire}

* PRECHARGE STAGE
Nc2_p y clk vdd vdd pmos_lvt nfin=1  $ minimum, the low phase is long
Nx_n y x y1 vss nmos_lvt nfin=2      $ fast discharge keeps the output glitch short
Nc2_n y1 clk vss vss nmos_lvt nfin=2 $ fast discharge keeps the output glitch short
Cw_y y vss {cwire}
Cw_y1 y1 vss {cwire}

* OUTPUT STAGE
Ny_p qn y vdd vdd pmos_lvt nfin=2    $ overrides the keeper
Nc3_n qn clk y2 vss nmos_lvt nfin=1  $ overrides the keeper
Ny_n y2 y vss vss nmos_lvt nfin=1    $ overrides the keeper
Cw_y2 y2 vss {cwire}

* KEEPER
* qn floats while clk is low. The weak feedback holds it and, near the sampling
* threshold, regenerates the decision.
Nq_p q qn vdd vdd pmos_lvt nfin=2         $ output drive, mid-supply threshold
Nq_n q qn vss vss nmos_lvt nfin=1         $ output drive, mid-supply threshold
Nk_p qn q vdd vdd pmos_rvt nfin=1 l=42n   $ weak, loses to the output stage
Nk_n qn q vss vss nmos_rvt nfin=1 l=42n   $ weak, loses to the output stage

.ends ptap_sample_flop

.subckt ptap_sample_compare inp inm clk out vdd vss

* STRONGARM LATCH
Ntail tail clk vss vss nmos_lvt nfin=16     $ a quarter of the pair
Nin_a da inp tail vss nmos_lvt nfin=64     $ pair offset sigma near 2 mV
Nin_b db inm tail vss nmos_lvt nfin=64     $ pair offset sigma near 2 mV
Nl_na oa ob da vss nmos_lvt nfin=4         $ latch, offset divided by the pair gain
Nl_nb ob oa db vss nmos_lvt nfin=4         $ latch, offset divided by the pair gain
Nl_pa oa ob vdd vdd pmos_lvt nfin=4        $ latch, matches the nmos
Nl_pb ob oa vdd vdd pmos_lvt nfin=4        $ latch, matches the nmos
Nr_a oa clk vdd vdd pmos_lvt nfin=1        $ minimum, the low phase is long
Nr_b ob clk vdd vdd pmos_lvt nfin=1        $ minimum, the low phase is long
Nr_c da clk vdd vdd pmos_lvt nfin=1        $ clears the pair drains between decisions
Nr_d db clk vdd vdd pmos_lvt nfin=1        $ clears the pair drains between decisions
Cw_tail tail vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_oa oa vss {cwire}
Cw_ob ob vss {cwire}

* SET-RESET LATCH
Ns_pa out oa vdd vdd pmos_lvt nfin=1    $ minimum NAND, equal load on oa and ob
Ns_pb out outb vdd vdd pmos_lvt nfin=1  $ minimum NAND
Ns_na out oa s1 vss nmos_lvt nfin=1     $ minimum NAND
Ns_nb s1 outb vss vss nmos_lvt nfin=1   $ minimum NAND
Nt_pa outb ob vdd vdd pmos_lvt nfin=1   $ minimum NAND, equal load on oa and ob
Nt_pb outb out vdd vdd pmos_lvt nfin=1  $ minimum NAND
Nt_na outb ob t1 vss nmos_lvt nfin=1    $ minimum NAND
Nt_nb t1 out vss vss nmos_lvt nfin=1    $ minimum NAND
Cw_outb outb vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_t1 t1 vss {cwire}

.ends ptap_sample_compare
