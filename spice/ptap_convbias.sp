* ptap_convbias

.subckt ptap_convbias vp conv_en chg ctail ttail vload hold vhold vdd vss

* MODE
Nhold_p hold conv_en vdd vdd pmos_lvt nfin=2         $ drives ten hold gates, no timing
Nhold_n hold conv_en vss vss nmos_lvt nfin=2         $ as Nhold_p

* REFERENCE CURRENT
Nref ref ref vdd vdd pmos_lvt nfin=4 l=42n        $ about 4 uA from Rref
Rref ref vss {100k*rscale}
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
Rhold_top vdd vhold {6.8k*rscale}               $ low enough to absorb the integrators' mismatch in hold
Rhold_bottom vhold vss {5.8k*rscale}
Chold vhold vss {200f*cscale}

* COMMON-MODE FEEDBACK
* The replica carries half the trim tail through five steering devices held at vhold,
* so ttail equals replica when the integrators average mid-scale. The bleed sources take
* most of the pair current off the master, which raises the loop gain eightfold.
Nreplica_tail replica vp vdd vdd pmos_lvt nfin=4 l=42n     $ half of Ntrim
Nreplica_steer replica_drain vhold replica vdd pmos_slvt nfin=20  $ five steering devices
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
