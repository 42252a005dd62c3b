* controller and correction in d_cosim with their bridges and register output drivers
* The deck defines the d_cosim model 'controller', because only the deck
* itself knows the project root. weightidle holds the whole weight write port
* low, so the registers keep their reset values, the nominal table.
.subckt controlled clk rst_n dp weightidle sample rstl cmpen b1 b2 b3 b4 b5 b6 b7 b8 b9
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 valid code7 code6 code5 code4 code3 code2 code1 code0 word_valid vddbench

.model tologic adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 50p fall_delay = 50p)
.model toanalog dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)

* register input
xdecisionload dp 0 0 vddbench vddbench decisionloaded sky130_fd_sc_hd__buf_1

abridgein [clk rst_n decisionloaded weightidle] [dclk drst_n ddecision didle] tologic
aregister [dclk drst_n ddecision didle didle didle didle didle didle didle didle didle didle didle didle
+ didle didle didle didle didle didle]
+ [dsample drstl dcmpen db1 db2 db3 db4 db5 db6 db7 db8 db9 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dvalid
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dwordvalid] controller
abridgeout [dsample drstl dcmpen db1 db2 db3 db4 db5 db6 db7 db8 db9]
+ [samplebridge rstlbridge cmpenbridge b1bridge b2bridge b3bridge b4bridge b5bridge b6bridge
+ b7bridge b8bridge b9bridge] toanalog
abridgeword [dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dvalid] [d1 d2 d3 d4 d5 d6 d7 d8 d9 valid] toanalog
abridgecode [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dwordvalid]
+ [code7 code6 code5 code4 code3 code2 code1 code0 word_valid] toanalog

* register output drivers
xsamplebuffer samplebridge 0 0 vddbench vddbench sample sky130_fd_sc_hd__buf_2
xrstlbuffer rstlbridge 0 0 vddbench vddbench rstl sky130_fd_sc_hd__buf_2
xcmpenbuffer cmpenbridge 0 0 vddbench vddbench cmpen sky130_fd_sc_hd__buf_2
xb1buffer b1bridge 0 0 vddbench vddbench b1 sky130_fd_sc_hd__buf_2
xb2buffer b2bridge 0 0 vddbench vddbench b2 sky130_fd_sc_hd__buf_2
xb3buffer b3bridge 0 0 vddbench vddbench b3 sky130_fd_sc_hd__buf_2
xb4buffer b4bridge 0 0 vddbench vddbench b4 sky130_fd_sc_hd__buf_2
xb5buffer b5bridge 0 0 vddbench vddbench b5 sky130_fd_sc_hd__buf_2
xb6buffer b6bridge 0 0 vddbench vddbench b6 sky130_fd_sc_hd__buf_2
xb7buffer b7bridge 0 0 vddbench vddbench b7 sky130_fd_sc_hd__buf_2
xb8buffer b8bridge 0 0 vddbench vddbench b8 sky130_fd_sc_hd__buf_2
xb9buffer b9bridge 0 0 vddbench vddbench b9 sky130_fd_sc_hd__buf_2
.ends controlled
