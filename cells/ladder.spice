* Differential C-2C ladder with bottom-plate drivers and node reset

.subckt ladder topp topn b1 b2 b3 b4 b5 b6 b7 b8 b9 rstl vrefp vrefn vcm vdd vss

* Every MOS is one finger of width W: ad = as = 0.29 W, pd = ps = 2 W + 0.58.
* MIM units are 6.93 x 6.93 um (100 fF at tt). Pin c0 is the capm (met4) plate,
* c1 the met3 plate, which carries the plate parasitic. Plate and wiring
* capacitance comes from the extracted layout (layout/ladder.tcl).

* N-side bit inversion
* 1/0.15 and 2/0.15: one driver pair's gates (about 30 fF) of load
Xinvert1_n bitbar1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert1_p bitbar1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert2_n bitbar2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert2_p bitbar2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert3_n bitbar3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert3_p bitbar3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert4_n bitbar4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert4_p bitbar4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert5_n bitbar5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert5_p bitbar5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert6_n bitbar6 b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert6_p bitbar6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert7_n bitbar7 b7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert7_p bitbar7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert8_n bitbar8 b8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert8_p bitbar8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert9_n bitbar9 b9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert9_p bitbar9 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset complement
* small: sixteen minimum PMOS gates of load
Xresetinv_n resetbar rstl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetinv_p resetbar rstl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P-side drivers
* 4/0.15 and 12/0.15: a bit settles to 0.5 LSB about 1 ns after the register
* edge. PMOS wells stay on vdd because the Miller kick of a rising
* gate lifts a high plate some 50 mV over vrefp.
Xdrivep1_n platep1 b1 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep1_p platep1 b1 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep2_n platep2 b2 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep2_p platep2 b2 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep3_n platep3 b3 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep3_p platep3 b3 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep4_n platep4 b4 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep4_p platep4 b4 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep5_n platep5 b5 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep5_p platep5 b5 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep6_n platep6 b6 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep6_p platep6 b6 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep7_n platep7 b7 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep7_p platep7 b7 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep8_n platep8 b8 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep8_p platep8 b8 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdrivep9_n platep9 b9 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrivep9_p platep9 b9 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* P-side shunt units
* Cs = 2 units: the 200 fF shunt keeps kT/C at 0.15 mV and the top plate near 430 fF.
* Section 1 adds a 2 x 2 um trim (about 9.5 fF), which lifts w1 by some 2% so that
* an over-range input still reads code 0 with the nominal weights.
Xshuntp1a topp platep1 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp1b topp platep1 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp1t topp platep1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshuntp2a nodep2 platep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp2b nodep2 platep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp3a nodep3 platep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp3b nodep3 platep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp4a nodep4 platep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp4b nodep4 platep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp5a nodep5 platep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp5b nodep5 platep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp6a nodep6 platep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp6b nodep6 platep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp7a nodep7 platep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp7b nodep7 platep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp8a nodep8 platep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp8b nodep8 platep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp9a nodep9 platep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntp9b nodep9 platep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* P-side series units
* Cc = 6 units in every section. Each node carries about 0.45 unit of plate
* and wiring capacitance besides the MIM, which sets the radix near 1.86.
* Sections 7 and 8 take 6 as well: with 4, bit 7 outweighed bits 8 and 9 plus 1 LSB.
Xseriesp1a topp nodep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp1b topp nodep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp1c topp nodep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp1d topp nodep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp1e topp nodep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp1f topp nodep2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp2a nodep2 nodep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp2b nodep2 nodep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp2c nodep2 nodep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp2d nodep2 nodep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp2e nodep2 nodep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp2f nodep2 nodep3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp3a nodep3 nodep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp3b nodep3 nodep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp3c nodep3 nodep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp3d nodep3 nodep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp3e nodep3 nodep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp3f nodep3 nodep4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp4a nodep4 nodep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp4b nodep4 nodep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp4c nodep4 nodep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp4d nodep4 nodep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp4e nodep4 nodep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp4f nodep4 nodep5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp5a nodep5 nodep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp5b nodep5 nodep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp5c nodep5 nodep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp5d nodep5 nodep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp5e nodep5 nodep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp5f nodep5 nodep6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp6a nodep6 nodep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp6b nodep6 nodep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp6c nodep6 nodep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp6d nodep6 nodep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp6e nodep6 nodep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp6f nodep6 nodep7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp7a nodep7 nodep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp7b nodep7 nodep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp7c nodep7 nodep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp7d nodep7 nodep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp7e nodep7 nodep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp7f nodep7 nodep8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp8a nodep8 nodep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp8b nodep8 nodep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp8c nodep8 nodep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp8d nodep8 nodep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp8e nodep8 nodep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesp8f nodep8 nodep9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* P-side termination
* Its met3 plates sit on vcm, a quiet reference carrying no switching current,
* so the units hold no voltage after reset and the P and N currents cancel.
* 4 units: with 2, bit 9 weighed 1.01 LSB, more than the 1 LSB the last decision covers.
Xterminationpa nodep9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xterminationpb nodep9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xterminationpc nodep9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xterminationpd nodep9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* P-side node reset
* 0.42/0.15: minimum gates. The weights do not depend on the charge of the
* floating nodes, so the reset only has to bound them. Note that at ss_cold
* both devices barely conduct at vcm, and a node then recovers over many
* conversions rather than in one.
Xresetp2_n nodep2 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp2_p nodep2 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp3_n nodep3 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp3_p nodep3 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp4_n nodep4 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp4_p nodep4 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp5_n nodep5 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp5_p nodep5 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp6_n nodep6 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp6_p nodep6 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp7_n nodep7 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp7_p nodep7 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp8_n nodep8 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp8_p nodep8 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp9_n nodep9 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp9_p nodep9 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N-side drivers
Xdriven1_n platen1 bitbar1 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven1_p platen1 bitbar1 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven2_n platen2 bitbar2 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven2_p platen2 bitbar2 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven3_n platen3 bitbar3 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven3_p platen3 bitbar3 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven4_n platen4 bitbar4 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven4_p platen4 bitbar4 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven5_n platen5 bitbar5 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven5_p platen5 bitbar5 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven6_n platen6 bitbar6 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven6_p platen6 bitbar6 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven7_n platen7 bitbar7 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven7_p platen7 bitbar7 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven8_n platen8 bitbar8 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven8_p platen8 bitbar8 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdriven9_n platen9 bitbar9 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriven9_p platen9 bitbar9 vrefp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* N-side shunt units
* Cs = 2 units: the 200 fF shunt keeps kT/C at 0.15 mV and the top plate near 430 fF
Xshuntn1a topn platen1 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn1b topn platen1 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn1t topn platen1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xshuntn2a noden2 platen2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn2b noden2 platen2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn3a noden3 platen3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn3b noden3 platen3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn4a noden4 platen4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn4b noden4 platen4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn5a noden5 platen5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn5b noden5 platen5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn6a noden6 platen6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn6b noden6 platen6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn7a noden7 platen7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn7b noden7 platen7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn8a noden8 platen8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn8b noden8 platen8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn9a noden9 platen9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xshuntn9b noden9 platen9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* N-side series units
Xseriesn1a topn noden2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn1b topn noden2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn1c topn noden2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn1d topn noden2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn1e topn noden2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn1f topn noden2 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn2a noden2 noden3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn2b noden2 noden3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn2c noden2 noden3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn2d noden2 noden3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn2e noden2 noden3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn2f noden2 noden3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn3a noden3 noden4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn3b noden3 noden4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn3c noden3 noden4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn3d noden3 noden4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn3e noden3 noden4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn3f noden3 noden4 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn4a noden4 noden5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn4b noden4 noden5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn4c noden4 noden5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn4d noden4 noden5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn4e noden4 noden5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn4f noden4 noden5 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn5a noden5 noden6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn5b noden5 noden6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn5c noden5 noden6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn5d noden5 noden6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn5e noden5 noden6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn5f noden5 noden6 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn6a noden6 noden7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn6b noden6 noden7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn6c noden6 noden7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn6d noden6 noden7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn6e noden6 noden7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn6f noden6 noden7 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn7a noden7 noden8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn7b noden7 noden8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn7c noden7 noden8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn7d noden7 noden8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn7e noden7 noden8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn7f noden7 noden8 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn8a noden8 noden9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn8b noden8 noden9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn8c noden8 noden9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn8d noden8 noden9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn8e noden8 noden9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xseriesn8f noden8 noden9 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* N-side termination
* Its met3 plates sit on vcm, as on the P side.
Xterminationna noden9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xterminationnb noden9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xterminationnc noden9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
Xterminationnd noden9 vcm sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* N-side node reset
Xresetn2_n noden2 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn2_p noden2 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn3_n noden3 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn3_p noden3 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn4_n noden4 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn4_p noden4 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn5_n noden5 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn5_p noden5 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn6_n noden6 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn6_p noden6 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn7_n noden7 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn7_p noden7 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn8_n noden8 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn8_p noden8 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn9_n noden9 rstl vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetn9_p noden9 resetbar vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ladder
