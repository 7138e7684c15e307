# Charge pump up current collapses at ss and vctl 0.5 V

Cause: with 2-fin switches the PMOS switch dropped about 0.1 V at 20 uA at ss, which left the source about 60 mV across it at vctl 0.5 V. The DC sweep of `ptap_cp` at ss gave -14.7% up/dn mismatch at 20 uA and -60% at 40 uA.

Fix: 6-fin switches and a wider slvt source with a lower Vsg and Vdsat. The pump sweep of `benches/pdcp/pdcp.py` at ss now gives -0.2% at 20 uA and -3.3% at 40 uA.
