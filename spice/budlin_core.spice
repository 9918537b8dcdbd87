* Budlin Gilbert core: input network, main and auxiliary pairs, SP/SN sinks, both quads, loads and injection

* GBP/GBN and ABP/ABN are the far ends of the main and auxiliary gate-bias
* resistors. The macro ties them to VBGM and VBAUX; the trim search drives
* them through a differential source.
.subckt budlin_core VDD VSS RFP RFN QP QN OP ON SP SN SPA SNA VBNLO PDB DSEN CMOUT CMGATE GBP GBN ABP ABN
xrfin RFP RFN GBP GBN ABP ABN GMP GMN AXP AXN VSS budlin_rfin
xgm GMP GMN SP SN VSS budlin_gm
xsink SP SN VBNLO VSS budlin_sink
xquad SP SN QP QN OP ON VSS budlin_quad

* the aux current is commutated by a quad of its own
xaux AXP AXN SPA SNA VSS budlin_aux
xauxsink SPA SNA OP ON VBNLO DSEN PDB VDD VSS budlin_auxsink
xauxquad SPA SNA QP QN OP ON VSS budlin_auxquad

xload VDD OP ON VSS budlin_load
xinject VDD VSS OP ON VBNLO PDB CMOUT CMGATE budlin_inject
.ends budlin_core
