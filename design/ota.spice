* Folded-cascode OTA with switched-capacitor CMFB

.subckt ota_devices vdd vss inp inn outp outn vcm ib pd rst cm_ph1 cm_ph2 cm_sense cm_gate pd_b
+ vbn vbpc vbnc tail foldp foldn snkp snkn csp_top csp_bot csn_top csn_bot ph2_b
* Every inner node is a port, so that a schematic copy can carry its wiring estimate.

* power-down inverter
xpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ long, drives gate loads only
xpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ long, so it does not leak while pd is high

* bias input diode
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ wide and short, keeps ib above 0.6 V at slow

* nfet bias diode
xmb vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ copy of xpb, ib into the nfet diode
xnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ unit for tail and sinks, long for matching

* cascode bias diodes
xbpcs vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ sinks the pfet cascode diode current
xbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ narrow, sets about 0.25 V across the top sources
xbncs vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ feeds the nfet cascode diode
xbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ narrow, sets about 0.25 V across the sinks

* input pair and tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 as=8.12 ad=8.12 ps=56.58 pd=56.58  $ seven vbn units, 70 uA for 10 uA on ib
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ lvt for the 0.85 to 0.95 V input common mode
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ matched to xinp

* folded cascode, positive output
xtopp foldp ib vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.35 as=72.5 ad=72.5 ps=500.58 pd=500.58  $ 6.25 times xpb: at its low drain voltage it copies a fifth less
xcpp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ weak inversion for output headroom
xcnp outp vbnc snkp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ weak inversion for output headroom
xsnkp snkp cm_gate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 as=1.392 ad=1.392 ps=10.18 pd=10.18  $ 1.2 vbn units, the cascode current at cm_gate = vbn

* folded cascode, negative output
xtopn foldn ib vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.35 as=72.5 ad=72.5 ps=500.58 pd=500.58  $ matched to xtopp
xcpn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ matched to xcpp
xcnn outn vbnc snkn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ matched to xcnp
xsnkn snkn cm_gate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 as=1.392 ad=1.392 ps=10.18 pd=10.18  $ matched to xsnkp

* common-mode sense capacitors
xccp outp cm_sense sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF, large against the sink gates
xccn outn cm_sense sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ matched to xccp

* switched reference capacitors
* vbn is the CMFB reference: the sinks carry the cascode current with their gates at vbn.
xcsp csp_top csp_bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, refreshes xccp each cycle
xcsn csn_top csn_bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ matched to xcsp
* The switches are small single devices, so their charge injection onto the 100 fF
* plates stays near 1 fC, and none draws current from vdd during power-down.
xs1p csp_top cm_ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ small, charges 100 fF in a few ns
xs2p csp_bot cm_ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ matched to xs1p so their injections cancel
xs3p csp_top cm_ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ nfet half of the output switch
xs3pp csp_top ph2_b outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ pfet half, for outputs above 1.2 V
xs4p csp_bot cm_ph2 cm_sense vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ matched to xs1p
xs1n csn_top cm_ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ matched to xs1p
xs2n csn_bot cm_ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ matched to xs1p
xs3n csn_top cm_ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ matched to xs3p
xs3np csn_top ph2_b outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ matched to xs3pp
xs4n csn_bot cm_ph2 cm_sense vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ matched to xs1p

* cm_ph2 inverter
xph2n ph2_b cm_ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ long, drives two small gates
xph2p ph2_b cm_ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ long, drives two small gates

* reset clamps
* While rst is high no cm_ph2 comes, so the outputs are held at vcm and the sense
* capacitors are charged to vcm - vbn, the value the CMFB loop keeps afterwards.
xr1 outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ a few kOhm, outweighs the OTA common-mode error current
xr2 outn rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matched to xr1
xr3 cm_sense rst vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ drives only the sense capacitors

* power-down pulls
xoffpb ib pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, holds an idle gate
xoffpc vbpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, holds an idle gate
xoffnb vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, holds an idle gate
xoffnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, holds an idle gate
xoffcm cm_gate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, holds an idle gate

.ends ota_devices

.subckt ota vdd vss inp inn outp outn vcm ib pd rst cm_ph1 cm_ph2 cm_sense cm_gate
* Devices only, because the layout comparison of the drawn first integrator accepts no ideal
* element. Schematic copies use ota_wired, which adds the wiring estimate.
xdevices vdd vss inp inn outp outn vcm ib pd rst cm_ph1 cm_ph2 cm_sense cm_gate pd_b vbn vbpc
+ vbnc tail foldp foldn snkp snkn csp_top csp_bot csn_top csn_bot ph2_b ota_devices
.ends ota
