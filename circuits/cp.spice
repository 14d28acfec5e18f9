* ------------------------------------------------------------------------
* cp.spice   current-steering charge pump with replica amplifier
* ------------------------------------------------------------------------

.subckt cp up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd vss

* ---------------------------------------------------------------- control inverters
xienbn  enb    enable  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xienbp  enb    enable  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xicodeb0n codeb0 code0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xicodeb0p codeb0 code0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xicodeb1n codeb1 code1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xicodeb1p codeb1 code1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xicodeb2n codeb2 code2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xicodeb2p codeb2 code2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance
xinbn   narrowb narrow  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
xinbp   narrowb narrow  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for balance

* ---------------------------------------------------------------- unit reference
* The narrow gear switches three more diode units in beside the first, so every copy
* carries a quarter of the unit current. Each unit has a series switch like its copies.
xnr1    nr1    ibn_cp  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12.5 uA unit, long L for matching
xsr1    ibn_cp vdd     nr1    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the output switches
xnr2    nr2    ibn_cp  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit for the narrow gear
xsr2    ibn_cp narrow  nr2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow-gear switch
xnr3    nr3    ibn_cp  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit for the narrow gear
xsr3    ibn_cp narrow  nr3    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow-gear switch
xnr4    nr4    ibn_cp  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit for the narrow gear
xsr4    ibn_cp narrow  nr4    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow-gear switch

* mirror gate lines, pulled off while enable is low
xten    ng     enable  ibn_cp vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a static gate level
xtep    ng     enb     ibn_cp vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes a static gate level
xngoff  ng     enb     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the gate line
xnp     npd    ibn_cp  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, off the gate line so sink kicks stay out
xsnp    pref   vdd     npd    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the output switches
xspr    pref   vss     prd    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ matches the output switches
xpr     prd    pref    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 12.5 uA at 0.2 V overdrive
xtpp    pg     enb     pref   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes a static gate level
xtpn    pg     enable  pref   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a static gate level
xpgoff  pg     enable  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the gate line to vdd

* ---------------------------------------------------------------- replica stack and trim
* xnp sets pref with its drain at pref, up to 0.4 V above the drains of the units it
* copies, which near weak inversion at 125 C lifts the up current by up to 12%. A
* replica of one unit pair with its steering switches meets at node replica, and the
* trim pair compares that node with vctrl and pulls or pushes the difference into the
* pref diode, so the up current equals the down current at the present vctrl.
xprr    replica_pd pref vdd   vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copies a source unit
xsprr   replica_ps vss  replica_pd vdd sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ matches the series switches
xrup    replica vss     replica_ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of xqup, its density at code 0
xrdn    replica vdd     replica_ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ near a quarter of xqdn
xsnr    replica_ns vdd  replica_nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the series switches
xnrr    replica_nd ibn_cp vss vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies a sink unit, on while disabled
xcrep   vss    replica vss    vss  sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ about 1.4 pF, the trim loop's dominant pole

* trim pair, 1.25 uA, low-threshold for headroom at vctrl = 1.2 V
xmt     trim_tail ibp_amp vdd vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of xpab
xma     trim_a replica trim_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ weak inversion, range over gain near 90 mV
xmb     trim_b vctrl  trim_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches xma
xmla    trim_a trim_a vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load diode
xmlb    trim_b trim_b vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmla
xmoa    pref   trim_a vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls xma's current from pref
xmob    trim_push trim_b vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xmb's current
xmpd    trim_push trim_push vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ push mirror diode
xmpo    pref   trim_push vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pushes xmb's current into pref

* ---------------------------------------------------------------- current units
* Units 1 to 4 are always on, unit 5 follows code0, 6 and 7 code1, 8 to 11 code2.
xns1    nd1    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 1, 12.5 uA
xss1    ns     vdd     nd1    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns2    nd2    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 2, 12.5 uA
xss2    ns     vdd     nd2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns3    nd3    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 3, 12.5 uA
xss3    ns     vdd     nd3    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns4    nd4    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 4, 12.5 uA
xss4    ns     vdd     nd4    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns5    nd5    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 5, 12.5 uA
xss5    ns     code0   nd5    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns6    nd6    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 6, 12.5 uA
xss6    ns     code1   nd6    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns7    nd7    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 7, 12.5 uA
xss7    ns     code1   nd7    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns8    nd8    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 8, 12.5 uA
xss8    ns     code2   nd8    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns9    nd9    ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 9, 12.5 uA
xss9    ns     code2   nd9    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns10   nd10   ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 10, 12.5 uA
xss10   ns     code2   nd10   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xns11   nd11   ng      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit 11, 12.5 uA
xss11   ns     code2   nd11   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, small drop
xps1    pd1    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 1, 12.5 uA
xsp1    ps     vss     pd1    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps2    pd2    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 2, 12.5 uA
xsp2    ps     vss     pd2    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps3    pd3    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 3, 12.5 uA
xsp3    ps     vss     pd3    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps4    pd4    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 4, 12.5 uA
xsp4    ps     vss     pd4    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps5    pd5    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 5, 12.5 uA
xsp5    ps     codeb0  pd5    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps6    pd6    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 6, 12.5 uA
xsp6    ps     codeb1  pd6    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps7    pd7    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 7, 12.5 uA
xsp7    ps     codeb1  pd7    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps8    pd8    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 8, 12.5 uA
xsp8    ps     codeb2  pd8    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps9    pd9    pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 9, 12.5 uA
xsp9    ps     codeb2  pd9    vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps10   pd10   pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 10, 12.5 uA
xsp10   ps     codeb2  pd10   vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C
xps11   pd11   pg      vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ source unit 11, 12.5 uA
xsp11   ps     codeb2  pd11   vdd  sky130_fd_pr__pfet_01v8 w=10.7 l=0.2 ad=3.1 as=3.1 pd=22 ps=22 $ series switch, l = 0.2 holds it off at 125 C

* ---------------------------------------------------------------- steering
* The full pair steers in the wide and middle gears, the quarter pair in the narrow
* gear, where the full pair's channel charge would add up to 2.5 fC a comparison. The
* pair out of use has both gates held off, so it neither conducts nor injects charge.
xsup    vctrl  full_upb     ps  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ carries 137 uA, cascodes at low vctrl
xsupi   vidle  full_up      ps  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xsup
xsdn    vctrl  full_dn      ns  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ carries 137 uA, cascodes at high vctrl
xsdni   vidle  full_dnb     ns  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matches xsdn
xqup    vctrl  quarter_upb  ps  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of xsup, 34 uA at most
xqupi   vidle  quarter_up   ps  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xqup
xqdn    vctrl  quarter_dn   ns  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of xsdn, 34 uA at most
xqdni   vidle  quarter_dnb  ns  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xqdn

* ---------------------------------------------------------------- gear gating of the switch gates
* Each switch gate is driven by its own NAND (PMOS switches) or NOR (NMOS switches),
* whose second input holds the gate off while its pair is unused. The quarter pair's
* output gates carry about 25 fF of drawn wiring and must swing fully from the PFD's
* shortest pulse, which peaks near 1.4 V at tt, so their series pairs are wide. Pass
* gates in their place left a dead zone of about 250 ps at ss_hot.

* full pair, wide and middle gears
xgfoa   full_upb     up       full_upb_stack   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 30 fF of xsup gate
xgfob   full_upb_stack narrowb  vss              vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 30 fF of xsup gate
xgfoc   full_upb     up       vdd              vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the xsup gate up
xgfod   full_upb     narrowb  vdd              vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the xsup gate up
xgfia   full_up      upb      full_up_stack    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 30 fF of xsupi gate
xgfib   full_up_stack narrowb  vss              vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 30 fF of xsupi gate
xgfic   full_up      upb      vdd              vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the xsupi gate up
xgfid   full_up      narrowb  vdd              vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the xsupi gate up
xgfda   full_dn      dnb      vss              vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xsdn gate down
xgfdb   full_dn      narrow   vss              vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xsdn gate down
xgfdc   full_dn      dnb      full_dn_stack    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 2x NMOS for balance
xgfdd   full_dn_stack narrow   vdd              vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 2x NMOS for balance
xgfea   full_dnb     dn       vss              vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xsdni gate down
xgfeb   full_dnb     narrow   vss              vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xsdni gate down
xgfec   full_dnb     dn       full_dnb_stack   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 2x NMOS for balance
xgfed   full_dnb_stack narrow   vdd              vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, 2x NMOS for balance

* quarter pair, narrow gear
xgqoa   quarter_upb  up       quarter_upb_stack vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, full swing from a runt UP
xgqob   quarter_upb_stack narrow   vss              vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, full swing from a runt UP
xgqoc   quarter_upb  up       vdd              vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weaker, later UP turn-off
xgqod   quarter_upb  narrow   vdd              vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weaker, later UP turn-off
xgqia   quarter_up   upb      quarter_up_stack vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair for the xqupi gate
xgqib   quarter_up_stack narrow   vss              vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair for the xqupi gate
xgqic   quarter_up   upb      vdd              vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xqupi gate up
xgqid   quarter_up   narrow   vdd              vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xqupi gate up
xgqda   quarter_dn   dnb      vss              vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xqdn gate down
xgqdb   quarter_dn   narrowb  vss              vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the xqdn gate down
xgqdc   quarter_dn   dnb      quarter_dn_stack vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ series pair, full swing from a runt DN
xgqdd   quarter_dn_stack narrowb  vdd              vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ series pair, full swing from a runt DN
xgqea   quarter_dnb  dn       vss              vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls the xqdni gate down
xgqeb   quarter_dnb  narrowb  vss              vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls the xqdni gate down
xgqec   quarter_dnb  dn       quarter_dnb_stack vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x NMOS for balance
xgqed   quarter_dnb_stack narrowb  vdd              vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x NMOS for balance

* ---------------------------------------------------------------- replica amplifier
* Two stages. The complementary input pairs drive the output gates gp and gn, which a
* floating pair (xfn, xfp) holds apart, so the output stage is class AB and sources or
* sinks the whole idle current of either branch. Every PMOS on the signal path is
* low-threshold, because a standard PMOS needs over 1.1 V of source-gate voltage and
* leaves no headroom for the input pair at 1 V or for two in series at 1.71 V.

* bias
xpab    ibp_amp ibp_amp vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 10 uA diode from the bias
xpnb    nb     ibp_amp vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 10 uA into the NMOS bias
xnab    nb     nb      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS bias diode

* PMOS input pair, works from 0.5 V to about 1 V
xpat    tp     ibp_amp vdd    vdd  sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ 40 uA tail
xpa1    an     vidle   tp     vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ low threshold keeps the tail in saturation
xpa2    gn     vctrl   tp     vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xpa1
xnl1    an     an      vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ load diode at the density of xnout
xnl2    gn     an      vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xnl1

* NMOS input pair, works from about 0.85 V to 1.2 V
xnat    tn     nb      vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 40 uA tail
xna1    ap     vidle   tn     vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide pair, low offset
xna2    gp     vctrl   tn     vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches xna1
xpl1    ap     ap      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ load diode at the density of xpout
xpl2    gp     ap      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xpl1

* class-AB control
* Each stack is two diodes in series that copy the floating device and a tenth of the
* output device, so the output pair rests near 60 uA at every corner.
xptop   gp     ibp_amp vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 10 uA through the floating pair
xnbot   gn     nb      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xptop
xfn     gp     vbn     gn     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating pair, 5 uA at rest
xfp     gn     vbp     gp     vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating pair, 5 uA at rest
xpsn    vbn    ibp_amp vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 5 uA into the NMOS stack
xdn1    vbn    vbn     dn2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xfn
xdn2    dn2    dn2     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a tenth of xnout
xnsp    vbp    nb      vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA out of the PMOS stack
xdp1    vbp    vbp     dp2    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies xfp
xdp2    dp2    dp2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ a tenth of xpout

* output and compensation
xnout   vidle  gn      vss    vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ sinks up to 160 uA
xpout   vidle  gp      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ sources up to 160 uA
xccp    gp     czp     sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ Miller capacitor, 0.3 pF
xrzp    czp    vidle   vss  sky130_fd_pr__res_high_po w=0.69 l=6 $ nulling resistor, 3.4 kohm
xccn    gn     czn     sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ Miller capacitor, 0.3 pF
xrzn    czn    vidle   vss  sky130_fd_pr__res_high_po w=0.69 l=6 $ nulling resistor, 3.4 kohm
xcidle  vidle  vss     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF holds vidle through short pulses

.ends cp
