* ptap_convbias

.subckt ptap_convbias vp conv_en tap10_p trig chg ctail ttail vload hold vhold refresh refresh_n vdd vss

* MODE
* hold = nand(conv_en, synced). Fallback starts at once, but release waits for the end of
* a refresh window, so the integrators start on a whole cycle before their first sample.
Nhold_p1 hold conv_en vdd vdd pmos_lvt nfin=4        $ entering fallback is not timed
Nhold_p2 hold synced vdd vdd pmos_lvt nfin=4
Nhold_n1 hold conv_en hold_mid vss nmos_lvt nfin=8   $ the release edge drives ten 16-fin hold gates
Nhold_n2 hold_mid synced vss vss nmos_lvt nfin=8
Cw_hold_mid hold_mid vss {cwire}

* RELEASE RETIMING
* TSPC flop, synced = conv_en taken as the refresh window closes
Nsy1_p sy_t1 conv_en vdd vdd pmos_lvt nfin=1         $ minimum, conv_en is a static level
Nsy2_p sy_n1 delayed sy_t1 vdd pmos_lvt nfin=1
Nsy1_n sy_n1 conv_en vss vss nmos_lvt nfin=1
Nsy3_p sy_n2 delayed vdd vdd pmos_lvt nfin=1
Nsy2_n sy_n2 sy_n1 sy_t2 vss nmos_lvt nfin=1
Nsy3_n sy_t2 delayed vss vss nmos_lvt nfin=1
Nsy4_p sy_n3 sy_n2 vdd vdd pmos_lvt nfin=1
Nsy4_n sy_n3 delayed sy_t3 vss nmos_lvt nfin=1
Nsy5_n sy_t3 sy_n2 vss vss nmos_lvt nfin=1
Nsyq_p synced sy_n3 vdd vdd pmos_lvt nfin=2          $ drives the NAND, restores the dynamic sy_n3
Nsyq_n synced sy_n3 vss vss nmos_lvt nfin=2
Cw_sy_t1 sy_t1 vss {cwire}
Cw_sy_n1 sy_n1 vss {cwire}
Cw_sy_n2 sy_n2 vss {cwire}
Cw_sy_t2 sy_t2 vss {cwire}
Cw_sy_n3 sy_n3 vss {cwire}
Cw_sy_t3 sy_t3 vss {cwire}
Cw_synced synced vss {cwire}

* REFRESH PULSE
* trig is edge detector 9's pulse, which falls about half a stage after tap9 rises, as its
* half-scale replica of stage 10 crosses. window = nor(trig, delayed) opens as trig falls
* and closes three long inverters later, so the trims change in the second half of stage
* 10's transition, before tap10 rises and stage 1 starts. A stage that takes
* a trim change part-way through its ramp passes part of it into one cycle's line delay;
* stage 10's converter answers a phase error with a ninth of converter 1's move, so the
* refresh is placed early in stage 10 rather than late in stage 1. The refresh runs in
* hold and in correction alike, so every steering gate carries the same switch injection
* in both modes and release from hold moves no trim.
Nbal_p balance tap10_p vdd vdd pmos_lvt nfin=2      $ keeps tap10_p's load, which the detector compares with tap0_p's
Nbal_n balance tap10_p vss vss nmos_lvt nfin=1
Cw_balance balance vss {cwire}
Nd1_p d1 trig vdd vdd pmos_lvt nfin=1 l=42n         $ long, slow on purpose
Nd1_n d1 trig vss vss nmos_lvt nfin=1 l=42n
Nd2_p d2 d1 vdd vdd pmos_lvt nfin=1 l=42n           $ as Nd1_p
Nd2_n d2 d1 vss vss nmos_lvt nfin=1 l=42n
Nd3_p delayed d2 vdd vdd pmos_lvt nfin=1 l=42n      $ as Nd1_p
Nd3_n delayed d2 vss vss nmos_lvt nfin=1 l=42n
Cdelay_d1 d1 vss {0.5f*cscale}                     $ pulse near 50 ps at tt
Cdelay_d2 d2 vss {0.5f*cscale}
Npu1 pulse_mid trig vdd vdd pmos_lvt nfin=2        $ series pair
Npu2 window delayed pulse_mid vdd pmos_lvt nfin=2
Npd1 window trig vss vss nmos_lvt nfin=1
Npd2 window delayed vss vss nmos_lvt nfin=1
Nor_p refresh_n window vdd vdd pmos_lvt nfin=3      $ inverter into ten pmos switches
Nor_n refresh_n window vss vss nmos_lvt nfin=3
Nbuf_p refresh refresh_n vdd vdd pmos_lvt nfin=8   $ ten nmos switches
Nbuf_n refresh refresh_n vss vss nmos_lvt nfin=4
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_delayed delayed vss {cwire}
Cw_pulse_mid pulse_mid vss {cwire}
Cw_window window vss {cwire}

* REFERENCE CURRENT
* ref carries n UT ln(8) / Rptat, so the pair's gm no longer goes as 1/UT and the ramp's
* slope goes as UT, which the steering's own 1/UT takes back out of the converter gain.
Nref ref ref vdd vdd pmos_lvt nfin=4 l=42n        $ about 4 uA, diode of the reference branch
Nptat ref core ptat_source vss nmos_lvt nfin=128 l=42n  $ eight units, deep below threshold
Rptat ptat_source vss {15k*rscale}
Ncore_p core ref vdd vdd pmos_lvt nfin=4 l=42n    $ 1:1 copy of Nref
Ncore core core vss vss nmos_lvt nfin=16 l=42n    $ one unit
Rstart vdd core {20meg*rscale}                    $ start-up, under 1 percent of the branch
Cw_core core vss {cwire}
Cw_ptat_source ptat_source vss {cwire}
Nref_n nbias ref vdd vdd pmos_lvt nfin=4 l=42n       $ 1:1 copy into the NMOS diode
Ndiode_n nbias nbias vss vss nmos_lvt nfin=4 l=42n   $ unit for the tails below
Cw_ref ref vss {cwire}
Cw_nbias nbias vss {cwire}

* CHARGING SOURCE AND PAIR TAIL
Ncharge chg ref vdd vdd pmos_lvt nfin=16 l=42n     $ about 16 uA, shared by all ten converters
Ntail ctail nbias vss vss nmos_lvt nfin=20 l=42n   $ 2 uA a branch
Cchg chg vss {1f*cscale}                          $ keeps the source saturated between pulses

* TRIM TAIL
* Four times the stage current, so trimming a stage to zero slows it by 29 percent,
* over twice the sigma of the stage's own starving current.
Ntrim ttail vp vdd vdd pmos_lvt nfin=8 l=42n         $ four stage mirrors

* MID-SCALE REFERENCE
* Only the replica's steering gates read vcm, so the divider can be light.
Rcm_top vdd vcm {68k*rscale}                    $ 5.5 uA
Rcm_bottom vcm vss {58k*rscale}
Ccm vcm vss {200f*cscale}                       $ pole near 25 MHz, filters the divider's noise
Cw_vcm vcm vss {cwire}

* HOLD BUS
* In hold every integrator is tied to vhold, which nothing else drives: the common-mode
* loop below sets its level as it sets the integrators' mean in correction, so both modes
* end at the same trim sum and release from hold moves only the differences.
Rtie vhold vcm {1meg*rscale}                    $ defines vhold with no converter held; a few uV against the loop

* COMMON-MODE FEEDBACK
* The replica carries half the trim tail through five steering devices held at vcm,
* so ttail equals replica when the steering gates average vcm, in hold and in correction.
* The bleed sources take most of the pair current off the master, which raises the loop
* gain eightfold.
Nreplica_tail replica vp vdd vdd pmos_lvt nfin=4 l=42n     $ half of Ntrim
Nreplica_steer replica_drain vcm replica vdd pmos_slvt nfin=20  $ five steering devices
Nreplica_diode replica_drain replica_drain vss vss nmos_lvt nfin=3 l=42n  $ near a stage diode's voltage
Ncm_sense dummy ttail cm_tail vss nmos_lvt nfin=16 l=42n  $ leaves vload 0.1 V of drain headroom
Ncm_ref vload replica cm_tail vss nmos_lvt nfin=16 l=42n    $ as Ncm_sense
Ncm_tail cm_tail nbias vss vss nmos_lvt nfin=32 l=42n   $ 31 uA
Nmaster vload vload master_source vdd pmos_slvt nfin=32   $ copy of one converter load
Rmaster vdd master_source {100k*rscale}
Nbleed vload ref vdd vdd pmos_lvt nfin=14 l=42n         $ 14 uA of the 16 uA branch
Ndummy dummy dummy dummy_source vdd pmos_slvt nfin=32    $ matches the master, so both pair drains sit alike
Rdummy vdd dummy_source {100k*rscale}
Nbleed_dummy dummy ref vdd vdd pmos_lvt nfin=14 l=42n   $ as Nbleed
Cw_replica replica vss {cwire}
Cw_replica_drain replica_drain vss {cwire}
Cw_cm_tail cm_tail vss {cwire}
Cw_master_source master_source vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_dummy_source dummy_source vss {cwire}
.ends ptap_convbias
