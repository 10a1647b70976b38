.subckt cp up upb dn dnb vctrl ibias en force vmid vdd vss

* REFERENCE
* ibias is a diode through the cascode, so the reference unit sits at the sink's drain voltage
xmnr xr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one sink unit, long for matching
xmnrc ibias vbnc xr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr2 xr2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies ibias into the source reference
xmnrc2 gp vbnc xr2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr yr gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one source unit
xmprc gp vbpc yr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbn ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ holds the unit gates against drain coupling during a pulse
xcbp gp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* CASCODE BIAS
* each cascode gate is a half-current diode of the same density over a resistor, which sets
* the drain voltage of the units (xr near 0.14 V, yr near vdd - 0.075 V)
xmnb vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbn vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnbc vbnc vbnc rxn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrxn rxn vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xmnbp vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbc vbpc vbpc rxp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrxp vdd rxp vss sky130_fd_pr__res_high_po w=0.35 l=6

* SINK
xmns xn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 $ 12 units, 240 uA, with R 10.4 kohm for the varactor gates' 3.9 pF
xmnc sn gcn xn vss sky130_fd_pr__nfet_01v8 w=57.6 l=0.3 ad=16.704 as=16.704 pd=115.78 ps=115.78 $ wide, so it stays saturated through a pulse near 0.4 V
xmnsu vctrl up sn vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 40 mV at 0.25 V, hot
xmnsd dum upb sn vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78

* SOURCE
* the units run in triode at 0.075 V, so the amplifier must hold yp on yr within a few mV
xmps yp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 $ 12 units, 240 uA
xmpc sp gcp yp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ triode at 1.55 V and 1.71 V supply
xmpsd vctrl dnb sp vdd sky130_fd_pr__pfet_01v8 w=43.2 l=0.15 ad=12.528 as=12.528 pd=86.98 ps=86.98 $ 25 mV at 1.55 V, hot
xmpsx dum dn sp vdd sky130_fd_pr__pfet_01v8 w=43.2 l=0.15 ad=12.528 as=12.528 pd=86.98 ps=86.98

* SINK CASCODE AMPLIFIER
* pmos pair, because xn sits near 0.14 V, with long mirrors for gain
xmpnt tn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmpn1 on1 xn tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn2 on2 xr tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn3 on1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn4 on2 on2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn5 gcn on2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn6 mn1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn7 mn1 mn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpn8 gcn mn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xccn gcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=3 $ dominant pole, holds gcn through a pulse

* SOURCE CASCODE AMPLIFIER
* nmos pair, because yp sits near vdd
xmnpt tp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmnp1 op1 yp tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp2 op2 yr tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp3 op1 op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vsg keeps the pair out of triode at ss -40 C
xmpp4 op2 op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp5 gcp op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp6 mp1 op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnp7 mp1 mp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp8 gcp mp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccp gcp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=3

* REPLICA BUFFER
* complementary pairs with their outputs tied, so dum follows vctrl from 0.25 to 1.55 V
xmpat ta vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
xmpa1 ca1 dum ta vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa2 ca2 ain ta vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmna3 ca1 ca1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low lvt diodes keep the pfet pair saturated down to 0.25 V at ff, 105 C
xmna4 ca2 ca2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmna5 dum ca2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6 $ 6x outputs, to pull dum back within a cycle and sink the idle up/dn difference
xmna6 ma1 ca1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpa7 ma1 ma1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpa8 dum ma1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6
xmnbt tb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
xmnb1 cb1 dum tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb2 cb2 ain tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb3 cb1 cb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb4 cb2 cb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb5 dum cb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6
xmpb6 mb1 cb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnb7 mb1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb8 dum mb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
* A one-sided pulse drives dum away from vctrl, and the source node carries that step into
* vctrl at the next overlap. 12.3 pF keeps it near 40 mV for a 1.5 ns pulse.
xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=10

* FORCE AND ENABLE
xpfi forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfi forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpon1 onb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon2 onb forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon1 onb en non vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon2 non forceb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoi on onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoi on onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascodes off stop both currents, the amplifiers simply rail
xnkn gcn onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkp gcp on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* forced, the buffer follows vmid and dum drives vctrl
xnmx1 ain forceb vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmx1 ain force vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmx2 ain force vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmx2 ain forceb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfo vctrl force dum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfo vctrl forceb dum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOAD ESTIMATES
* 0.7 fF a um of attached diffusion and 0.27 fF a um of attached gate, the figures of the
* first drawn ring stage (extracted layout), on the switch side only. Port nets carry this
* block's own terminals only.
cw_up up vss 2.6f $ 9.6 um gate
cw_upb upb vss 2.6f $ 9.6 um gate
cw_dn dn vss 11.7f $ 43.2 um gate
cw_dnb dnb vss 11.7f $ 43.2 um gate
cw_sn sn vss 53.8f $ 76.8 um diffusion
cw_sp sp vss 94.1f $ 134.4 um diffusion
cw_dum dum vss 282.7f $ 400.8 um diffusion, 8 um gate
cw_vctrl vctrl vss 47.5f $ 67.8 um diffusion
.ends
