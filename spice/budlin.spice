* Budlin mixer macro

.include budlin_core.spice

* budlin_open is the macro less its limiter. It brings out the quad gates, the
* gate-bias ends of the core and the auxiliary replica gate (RGATE), so that
* the trim search and the noise estimate can hold the quad static and a bench
* can break the replica loop.
.subckt budlin_open VDD VSS RFP RFN IFP IFN IREF PD DSEN TRIM2 TRIM1 TRIM0
+ QP QN VBNLO GBP GBN ABP ABN VBGM VBAUX RGATE VBP PDB VQH
xcore VDD VSS RFP RFN QP QN OP ON SP SN SPA SNA VBNLO PDB DSEN CMG CMG GBP GBN ABP ABN budlin_core
xifbuf VDD VSS OP ON IFP IFN VBNIF budlin_ifbuf
xbias VDD VSS IREF PD VBGM VBP VBNLO VBNIF IDS PDB VQH budlin_bias
xdsbias VDD VSS PD DSEN TRIM2 TRIM1 TRIM0 SPA SNA VBAUX RGATE IDS budlin_dsbias

* wire estimates
cw_ifp IFP VSS 20f
cw_ifn IFN VSS 20f
cw_vbgm VBGM VSS 20f
cw_vbaux VBAUX VSS 30f
cw_vbp VBP VSS 20f
cw_vbnlo VBNLO VSS 20f
cw_vbnif VBNIF VSS 20f
.ends budlin_open

.subckt budlin VDD VSS RFP RFN LOP LON IFP IFN IREF PD DSEN TRIM2 TRIM1 TRIM0
xopen VDD VSS RFP RFN IFP IFN IREF PD DSEN TRIM2 TRIM1 TRIM0
+ QP QN VBNLO VBGM VBGM VBAUX VBAUX VBGM VBAUX VBAUX VBP PDB VQH budlin_open
xlimiter VDD VSS LOP LON QP QN VBNLO VBP PDB VQH budlin_limiter

* wire estimates, the LO lines reaching both quads
cw_qp QP VSS 45f
cw_qn QN VSS 45f
.ends budlin
