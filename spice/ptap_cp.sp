* ptap_cp

.subckt ptap_cp up upb dn dnb vctl ibias vdd vss

* REFERENCE
Ndiode ibias ibias vss vss nmos_lvt nfin=4          $ same as the sink

* SOURCE AND SINK
* The idle currents are steered into steer, which a follower holds at vctl, so the
* drains barely move when a switch closes.
Nsource psw vbp vdd vdd pmos_slvt nfin=16           $ low Vsg and Vdsat for vctl up to 0.5 V at ss
Nsink nsw ibias vss vss nmos_lvt nfin=4             $ 1:1 with the diode
Nup_on psw upb vctl vdd pmos_lvt nfin=6             $ about 30 mV drop at 20 uA, ss
Nup_off psw up steer vdd pmos_lvt nfin=6            $ same as Nup_on
Ndn_on nsw dn vctl vss nmos_lvt nfin=6              $ same gate load as the p switches
Ndn_off nsw dnb steer vss nmos_lvt nfin=6           $ same as Ndn_on
Csteer steer vss {50f*cscale}                       $ holds steer until the follower catches a lone pulse
Cw_steer steer vss {cwire}
Cw_psw psw vss {cwire}
Cw_nsw nsw vss {cwire}

* REPLICA
* Half scale with its switches held on. The amplifier holds rep at vctl, so the
* source delivers what the sink draws at that vctl.
Nrsource rp vbp vdd vdd pmos_slvt nfin=8            $ half of Nsource
Nrswp rp vss rep vdd pmos_lvt nfin=3                $ half of Nup_on
Nrsink rn ibias vss vss nmos_lvt nfin=2             $ half of Nsink
Nrswn rn vdd rep vss nmos_lvt nfin=3                $ half of Ndn_on
Cw_rep rep vss {cwire}
Cw_rp rp vss {cwire}
Cw_rn rn vss {cwire}

* AMPLIFIER
Npair_rep mirror rep tail vss nmos_slvt nfin=8      $ low Vgs for vctl down to 0.2 V
Npair_ctl vbp vctl tail vss nmos_slvt nfin=8        $ same as Npair_rep
Nload_in mirror mirror vdd vdd pmos_slvt nfin=4     $ density of the source, so vbp sits at balance
Nload_out vbp mirror vdd vdd pmos_slvt nfin=4       $ same as Nload_in
Ntail tail ibias vss vss nmos_lvt nfin=2            $ half the reference current
Ccomp vbp vdd {200f*cscale}                         $ dominant pole of the replica loop
Cw_vbp vbp vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_tail tail vss {cwire}

* FOLLOWER
Nfollow_ctl follow_mirror vctl follow_tail vss nmos_slvt nfin=8  $ same pair as the amplifier
Nfollow_out steer steer follow_tail vss nmos_slvt nfin=8         $ same as Nfollow_ctl
Nfollow_in follow_mirror follow_mirror vdd vdd pmos_slvt nfin=2  $ small, steer carries little current
Nfollow_load steer follow_mirror vdd vdd pmos_slvt nfin=2        $ same as Nfollow_in
Nfollow_tail follow_tail ibias vss vss nmos_lvt nfin=2           $ half the reference current
Cw_follow_mirror follow_mirror vss {cwire}
Cw_follow_tail follow_tail vss {cwire}
.ends ptap_cp
