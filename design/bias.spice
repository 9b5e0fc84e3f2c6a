* Bias, references and ready

.subckt bias vdd vss pd vcm_in1 vcm_in2 vcm_out vref1 vref2 ib_ota1 ib_ota2 ib_det1 ib_det2 ib_seq ready

* Every pfet here has l=0.25 or more, because at l=0.15 an off pfet leaks 48 nA/um at ff and 85 C.

* power-down inverter
* small, it only drives switch gates
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58

* beta multiplier
* unit nfet w=16 l=4 sits in moderate inversion at 2 uA; the long gate halves the drain-voltage error
xm1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
* four separate units give K = 4
xm2a pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm2b pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm2c pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm2d pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
* 9 kOhm of poly in series with about 16 kOhm of triode nfet set 2 uA a branch.
* The triode part rises at the fast corner and falls at the slow one, against the poly and the
* PTAT trend, which halves the spread of the currents (-17/+22 % instead of -31/+38 %) at the
* cost of about 5 % per 100 mV of supply. Its gate on pdb also cuts the branch in power-down.
xrdegen degen degen_mos vss sky130_fd_pr__res_high_po w=1 l=26.5
xrmos degen_mos pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* long pfets keep the mirror error from unequal drain voltages small
xm3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* power-down clamps
* minimum size, they only hold the gates
xclampp pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclampn ngate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* start-up
* The detector pull-up is a weak long pfet and its pull-down a mirror unit of 2 uA, so the
* start node falls as soon as the multiplier carries current and only about 0.3 uA stays on.
xstartcut start_feed pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* two l=10 in series, because the ss model card for a single l=20 has a negative pclm
xstartpa start_series ngate start_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstartpb start ngate start_series vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstartn start ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
* holds the start node low while powered down
xstartclr start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* kick pulls the pfet gates down until the loop carries current
xkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* current sinks
* unit copies of xm1, one instance each so that every unit draws its own mismatch
xota1a ib_ota1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xota1b ib_ota1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xota1c ib_ota1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xota1d ib_ota1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xota1e ib_ota1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xota2a ib_ota2 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xota2b ib_ota2 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdet1a ib_det1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdet1b ib_det1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdet2a ib_det2 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdet2b ib_det2 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xseq ib_seq ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* ready timer
* 990 kOhm and 5.5 pF give 5.4 us, built from the same poly and MIM as the references so
* that the timer follows their corners
xtimercut timer_feed pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrtimera timer_feed timer_ab vss sky130_fd_pr__res_high_po w=0.35 l=248
xrtimerb timer_ab timer_bc vss sky130_fd_pr__res_high_po w=0.35 l=248
xrtimerc timer_bc timer_cd vss sky130_fd_pr__res_high_po w=0.35 l=248
xrtimerd timer_cd timer vss sky130_fd_pr__res_high_po w=0.35 l=248
xctimera timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctimerb timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctimerc timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* discharges the timer within a few ns of pd rising
xtimerclr timer pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* boost end detector
* strong nfet, weak pfet: trips near a third of the supply; long gates limit the crowbar
* current while the timer ramps slowly through the threshold
xarmn armed timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xarmp armed timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* boost gate, active while armed and not powered down
* minimum sizes, light gate loads
xboostna boostb armed boost_stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xboostnb boost_stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xboostpa boostb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58
xboostpb boostb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58
xboostin boost boostb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xboostip boost boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58

* ready detector
* balanced pair trips near half the supply, long gates for the slow ramp
xwaitn waiting timer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
xwaitp waiting timer vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
* Couple waiting to vdd so that it follows a supply ramp while its own pfet is still off;
* without it ready rises briefly near 0.9 V of a ramp.
xwaitcap waiting vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ready output, low while waiting or powered down
* sized to drive the sequencer reset inputs
xreadyna ready waiting vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreadynb ready pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreadypa ready_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
xreadypb ready waiting ready_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58

* start-up divider enable, on until ready rises
* It stays on well past the end of boost, so that boost_mid still sits at vdd/2 when the
* reference switches open; cutting both together pulls the references by several mV.
xfeedna feedb waiting feed_stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfeednb feed_stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfeedpa feedb waiting vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfeedpb feedb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfeedin feed feedb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfeedip feed feedb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58

* start-up divider
* 2 x 10 kOhm charge all three references together while boost is high, about 200 ns at typical.
* Its ratio only has to come within a few mV, the reference dividers finish the settling.
* cut switches, about 300 Ohm each at 90 uA
xbstcutp boost_top feedb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 as=5.8 ad=5.8 ps=40.58 pd=40.58
xbstcutn boost_bottom feed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xbstrtop boost_top boost_mid vss sky130_fd_pr__res_high_po w=1 l=29.57
xbstrbottom boost_mid boost_bottom vss sky130_fd_pr__res_high_po w=1 l=29.57

* vcm_in1 divider
* 2 x 120 kOhm, 60 kOhm Thevenin at 7.5 uA, 24 pF (21 pF at the low cap corner): the channel's
* sampling pairs (2 pF tracking) move the node by about 58 mV peak to peak at the 0.63 V swing,
* and that ripple reaches the transfer through each top plate's wiring capacitance, which is
* larger on a feedback plate (two transfer switches) than on an input plate
* pd switches, about 400 Ohm each, matched so that the ratio stays at one half
xin1cutp in1_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin1cutn in1_bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin1rtop in1_top vcm_in1 vss sky130_fd_pr__res_high_po w=1 l=367.7
xin1rbottom vcm_in1 in1_bottom vss sky130_fd_pr__res_high_po w=1 l=367.7
* boost switch to the shared start-up divider, opened in one step so the node keeps its charge
xin1boostn vcm_in1 boost boost_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xin1boostp vcm_in1 boostb boost_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
* holds the reference at vss while powered down
xin1hold vcm_in1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* decoupling split between the rails so that the node follows vdd/2 through a supply ramp
xin1cpa vcm_in1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cpb vcm_in1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cpc vcm_in1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cna vcm_in1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cnb vcm_in1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cnc vcm_in1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cpd vcm_in1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cpe vcm_in1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cpf vcm_in1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cnd vcm_in1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cne vcm_in1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin1cnf vcm_in1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* vcm_in2 divider
* identical to vcm_in1
xin2cutp in2_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin2cutn in2_bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin2rtop in2_top vcm_in2 vss sky130_fd_pr__res_high_po w=1 l=367.7
xin2rbottom vcm_in2 in2_bottom vss sky130_fd_pr__res_high_po w=1 l=367.7
xin2boostn vcm_in2 boost boost_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xin2boostp vcm_in2 boostb boost_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin2hold vcm_in2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xin2cpa vcm_in2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cpb vcm_in2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cpc vcm_in2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cna vcm_in2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cnb vcm_in2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cnc vcm_in2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cpd vcm_in2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cpe vcm_in2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cpf vcm_in2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cnd vcm_in2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cne vcm_in2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xin2cnf vcm_in2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* vcm_out divider
* 2 x 192 kOhm, 96 kOhm Thevenin at 4.7 uA, otherwise as vcm_in1
xoutcutp out_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xoutcutn out_bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutrtop out_top vcm_out vss sky130_fd_pr__res_high_po w=1 l=589.0
xoutrbottom vcm_out out_bottom vss sky130_fd_pr__res_high_po w=1 l=589.0
xoutboostn vcm_out boost boost_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutboostp vcm_out boostb boost_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xouthold vcm_out pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoutcpa vcm_out vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xoutcpb vcm_out vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xoutcpc vcm_out vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xoutcna vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xoutcnb vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xoutcnc vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* detector references vref1 and vref2
* One per detector and nothing else on it, so neither channel's differentiator current reaches
* the other detector. 2 x 192 kOhm and 8 pF; its own detector's current moves it only in
* proportion to that channel's amplitude, which shifts both channels' sample phase alike.
xr1cutp r1_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xr1cutn r1_bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1rtop r1_top vref1 vss sky130_fd_pr__res_high_po w=1 l=589.0
xr1rbottom vref1 r1_bottom vss sky130_fd_pr__res_high_po w=1 l=589.0
xr1boostn vref1 boost boost_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr1boostp vref1 boostb boost_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr1hold vref1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xr1cpa vref1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xr1cpb vref1 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xr1cna vref1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xr1cnb vref1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* identical to vref1
xr2cutp r2_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xr2cutn r2_bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr2rtop r2_top vref2 vss sky130_fd_pr__res_high_po w=1 l=589.0
xr2rbottom vref2 r2_bottom vss sky130_fd_pr__res_high_po w=1 l=589.0
xr2boostn vref2 boost boost_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr2boostp vref2 boostb boost_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr2hold vref2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xr2cpa vref2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xr2cpb vref2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xr2cna vref2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xr2cnb vref2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* MIM bottom plates, 3 % of each MIM
* Only the upper decoupling halves have their bottom plate off vss (on vdd).
cbpin1 vdd vss 360f
cbpin2 vdd vss 360f
cbpout vdd vss 180f
cbpref1 vdd vss 120f
cbpref2 vdd vss 120f
cbpwait vdd vss 4f

* wire load
cwpdb pdb vss 4f
cwngate ngate vss 10f
cwpgate pgate vss 3f
cwdegen degen vss 2f
cwdegenmos degen_mos vss 1f
cwstart start vss 2f
cwstartseries start_series vss 1f
cwtimer timer vss 3f
cwarmed armed vss 2f
cwboost boost vss 6f
cwboostb boostb vss 6f
cwwaiting waiting vss 2f
cwboostmid boost_mid vss 8f
cwfeed feed vss 3f
cwfeedb feedb vss 5f
cwready ready vss 10f
cwin1 vcm_in1 vss 10f
cwin2 vcm_in2 vss 10f
cwout vcm_out vss 10f
cwref1 vref1 vss 10f
cwref2 vref2 vss 10f
cwota1 ib_ota1 vss 10f
cwota2 ib_ota2 vss 10f
cwdet1 ib_det1 vss 10f
cwdet2 ib_det2 vss 10f
cwseq ib_seq vss 10f
.ends bias
