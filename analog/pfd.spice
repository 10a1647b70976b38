.subckt pfd ref fb up upb dn dnb vdd vss

* UP FLOP
* dynamic flop with d tied high: a precharges while the clock is low and clears on rst,
* b falls on the clock's rising edge and rises on rst
xpau1 nau rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpau2 au ref nau vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnau1 au rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbu1 bu au vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast b edges keep the reset width free of pulse history
xnbu1 bu ref nbu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbu2 nbu au vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpou1 up0 bu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the nand and both output paths
xnou1 up0 bu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* weak keeper, so b holds either state with both clocks low and the flop has a dc solution
xpku bu up0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnku bu up0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DOWN FLOP
xpad1 nad rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpad2 ad fb nad vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnad1 ad rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbd1 bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbd1 bd fb nbd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbd2 nbd ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpod1 dn0 bd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnod1 dn0 bd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpkd bd dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnkd bd dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET
* nand of up0 and dn0, about 210 ps of overlap at tt with no added delay
xpr1 bothb up0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 bothb dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 bothb up0 nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 nr1 dn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpy1 rst bothb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny1 rst bothb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* the true output takes two inverters, the complement a pass gate and one inverter,
* so the two cross near mid-supply
* UP OUTPUTS
xpu1 up1 up0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu1 up1 up0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2 up up1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 8 um nfet switch gate
xnu2 up up1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu3 upx vss up0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3 upx vdd up0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4 upb upx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnu4 upb upx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN OUTPUTS
xpd1 dn1 dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 dn1 dn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 dn dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small on purpose, faster dn edges gave 0.3 ns dn pulses 7 % extra charge at ss -40 C
xnd2 dn dn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd3 dnx vss dn0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3 dnx vdd dn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 dnb dnx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd4 dnb dnx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRE LOAD ESTIMATES
* 0.7 fF a um of attached diffusion and 0.27 fF a um of attached gate, the figures of the
* first drawn ring stage (extracted layout). Port nets carry this block's own terminals only.
cw_nau nau vss 1.4f $ 2 um diffusion
cw_rst rst vss 3.2f $ 3 um diffusion, 4 um gate
cw_au au vss 2.5f $ 2 um diffusion, 4 um gate
cw_ref ref vss 0.8f $ 3 um gate
cw_bu bu vss 4.6f $ 4.84 um diffusion, 4.5 um gate
cw_nbu nbu vss 2.8f $ 4 um diffusion
cw_up0 up0 vss 7.1f $ 7.5 um diffusion, 6.84 um gate
cw_nad nad vss 1.4f $ 2 um diffusion
cw_ad ad vss 2.5f $ 2 um diffusion, 4 um gate
cw_fb fb vss 0.8f $ 3 um gate
cw_bd bd vss 4.6f $ 4.84 um diffusion, 4.5 um gate
cw_nbd nbd vss 2.8f $ 4 um diffusion
cw_dn0 dn0 vss 7.1f $ 7.5 um diffusion, 6.84 um gate
cw_bothb bothb vss 3.6f $ 4 um diffusion, 3 um gate
cw_nr1 nr1 vss 2.8f $ 4 um diffusion
cw_up1 up1 vss 3.7f $ 3 um diffusion, 6 um gate
cw_up up vss 4.2f $ 6 um diffusion
cw_upx upx vss 3.7f $ 3 um diffusion, 6 um gate
cw_upb upb vss 4.2f $ 6 um diffusion
cw_dn1 dn1 vss 3.3f $ 3 um diffusion, 4.5 um gate
cw_dn dn vss 3.1f $ 4.5 um diffusion
cw_dnx dnx vss 3.3f $ 3 um diffusion, 4.5 um gate
cw_dnb dnb vss 3.1f $ 4.5 um diffusion
.ends
