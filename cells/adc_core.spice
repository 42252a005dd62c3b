* jabiru-ladder converter core
.include cells/comparator.spice

.subckt adc_core vinp vinn vrefp vrefn vcm ibias mode clk cmpen sample rstl
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 dp dn vdd vss

* samplers
xsamplep vinp topp sample vdd vss sampler
xsamplen vinn topn sample vdd vss sampler

* ladder
xladder topp topn b1 b2 b3 b4 b5 b6 b7 b8 b9 rstl vrefp vrefn vcm vdd vss ladder

xcomparator topp topn ibias mode hold vcm clk cmpen dp dn vdd vss comparator

* hold follows sample up at once and down one delay cell later, so the
* preamp reaches the plates only after both samplers have opened
xholddelay sample vss vss vdd vdd sampledelayed sky130_fd_sc_hd__dlygate4sd3_1
xholdor sample sampledelayed vss vss vdd vdd hold sky130_fd_sc_hd__or2_1

* wire loads, estimated from the floorplan at about 0.1 fF/um
csample sample vss 6f
chold hold vss 4f
crstl rstl vss 6f
cb1 b1 vss 4f
cb2 b2 vss 4f
cb3 b3 vss 4f
cb4 b4 vss 4f
cb5 b5 vss 4f
cb6 b6 vss 4f
cb7 b7 vss 4f
cb8 b8 vss 4f
cb9 b9 vss 4f
.ends adc_core
