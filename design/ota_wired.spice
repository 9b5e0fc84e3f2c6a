* OTA with estimated wiring

.subckt ota_wired vdd vss inp inn outp outn vcm ib pd rst cm_ph1 cm_ph2 cm_sense cm_gate
* Schematic copy for the second integrator and the loop benches. The kit's MIM model has no
* bottom plate, so the estimates below include it.
xdevices vdd vss inp inn outp outn vcm ib pd rst cm_ph1 cm_ph2 cm_sense cm_gate pd_b vbn vbpc
+ vbnc tail foldp foldn snkp snkn csp_top csp_bot csn_top csn_bot ph2_b ota_devices

* MIM bottom plates, 3 % of each
cbp_cm_sense cm_sense vss 9f  $ both 150 fF sense capacitors
cbp_csp_bot csp_bot vss 3f  $ 100 fF reference capacitor
cbp_csn_bot csn_bot vss 3f  $ matched to cbp_csp_bot

* wire load on the ports
cw_outp outp vss 5f  $ output strap to the cascodes and the CMFB switch
cw_outn outn vss 5f  $ matched to cw_outp
cw_ib ib vss 5f  $ bias line to three mirror gates
cw_cm_sense cm_sense vss 3f  $ sense node to the switches
cw_cm_gate cm_gate vss 2f  $ both sink gates

* wire load inside
cw_foldp foldp vss 3f  $ fold node, drains of the wide top devices
cw_foldn foldn vss 3f  $ matched to cw_foldp
cw_tail tail vss 2f  $ short, the pair sits on its tail
cw_snkp snkp vss 2f  $ sink to cascode
cw_snkn snkn vss 2f  $ matched to cw_snkp
cw_vbn vbn vss 5f  $ bias line to the tail and the reference switches
cw_vbpc vbpc vss 3f  $ cascode gates of both sides
cw_vbnc vbnc vss 3f  $ matched to cw_vbpc
cw_csp_top csp_top vss 2f  $ reference capacitor to its switches
cw_csn_top csn_top vss 2f  $ matched to cw_csp_top
cw_pd_b pd_b vss 2f  $ inverter to the power-down pulls
cw_ph2_b ph2_b vss 2f  $ inverter to two switch gates
.ends ota_wired
