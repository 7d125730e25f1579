.subckt ldo_bias VIN GND IBIAS EN IEN IEP ITN ITP ENA ENB

* IBIAS DIODE, ALWAYS ON
* Every mirror here is a self-cascode pair with both gates on one node. The
* upper device has 16 times the W/L of the lower one, which then sits at VDS
* 0.2 V, so a copy keeps its current down to about 0.3 V across it.
XMD1 nd1 IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=2        ; two 2.5 uA units, pin at 0.85 to 1.0 V
XMD2 IBIAS IBIAS nd1 GND sg13_hv_nmos w=16u l=1u ng=2     ; cascode, W/L 16x the lower device
XCIB IBIAS GND cparasitic c=10f

* RECEIVER CURRENT, ALWAYS ON
XMK1 nk1 IBIAS GND GND sg13_hv_nmos w=0.8u l=4u           ; 1 uA, 0.4 of a unit
XMK2 PB IBIAS nk1 GND sg13_hv_nmos w=3.2u l=1u
XPK1 pk1 PB VIN VIN sg13_hv_pmos w=4u l=4u                ; 1 uA diode, VSG 0.9 V at ss -40 C
XPK2 PB PB pk1 VIN sg13_hv_pmos w=16u l=1u
XCPB PB GND cparasitic c=5f
XPR1 pr1 PB VIN VIN sg13_hv_pmos w=4u l=4u                ; 1 uA load of the receiver
XPR2 RX PB pr1 VIN sg13_hv_pmos w=16u l=1u

* EN RECEIVER
* The trip point is where this device carries the 1 uA of its load, VGS 0.45 V
* at ff 125 C to 0.70 V at ss -40 C, which keeps clear of both 0.3 and 0.9 V.
XMR RX EN GND GND sg13_hv_nmos w=5u l=0.5u                ; 0.1 uA per square at the trip point, small gate against the EN edges
XCRX RX GND cparasitic c=5f
XCRXS RX GND cap_cmim w=6u l=6u                            ; about 55 fF, so RX rises in 0.2 us on its 1 uA

* BIAS DETECT
* The pull-up is an 80 um long PMOS with its gate on GND, so NOBIAS is high with
* no current on IBIAS (0.06 to 0.11 uA at 1.6 V, under 1 uA at 3.6 V). The pull-down
* can sink 5 uA, so it wins by five at least once IBIAS flows.
XPL1 VIN GND nl1 VIN sg13_hv_pmos w=0.5u l=20u
XPL2 nl1 GND nl2 VIN sg13_hv_pmos w=0.5u l=20u
XPL3 nl2 GND nl3 VIN sg13_hv_pmos w=0.5u l=20u
XPL4 nl3 GND NOBIAS VIN sg13_hv_pmos w=0.5u l=20u
XMP NOBIAS IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=2       ; same lower device as the diode
XCNB NOBIAS GND cparasitic c=5f

* Below 1.3 V of VIN the pull-up is too weak to lift NOBIAS, and ENA would
* follow VIN up. The capacitors carry NOBIAS and ENB up with VIN instead.
XCNU NOBIAS VIN cap_cmim w=8u l=8u                         ; about 100 fF, six times the node's own

XPO BIASOK NOBIAS VIN VIN sg13_hv_pmos w=1u l=0.5u
XMO BIASOK NOBIAS GND GND sg13_hv_nmos w=1u l=0.5u

* Hold RX high while IBIAS is absent, since its load is off then and EN low
* would leave it floating. Kept as weak as the pull-up above.
XPH1 VIN BIASOK nh1 VIN sg13_hv_pmos w=0.5u l=20u
XPH2 nh1 BIASOK nh2 VIN sg13_hv_pmos w=0.5u l=20u
XPH3 nh2 BIASOK nh3 VIN sg13_hv_pmos w=0.5u l=20u
XPH4 nh3 BIASOK RX VIN sg13_hv_pmos w=0.5u l=20u

* ENABLE LOGIC
XPN1 nn1 NOBIAS VIN VIN sg13_hv_pmos w=0.5u l=2u           ; ENX = NOR(RX, NOBIAS), NOBIAS on the VIN side so nn1 is held
XPN2 ENX RX nn1 VIN sg13_hv_pmos w=0.5u l=2u               ; weak, so ENX follows the slow RX
XMN1 ENX RX GND GND sg13_hv_nmos w=1u l=0.5u
XMN2 ENX NOBIAS GND GND sg13_hv_nmos w=1u l=0.5u
XCEX ENX GND cparasitic c=3f

* ENXB is slowed to about 10 ns, so that its edge kicks the node below the
* switch of ENA's pull-down less than that node's current refills it.
XPX ENXB ENX VIN VIN sg13_hv_pmos w=0.3u l=2u               ; weak, W/L 0.15, with XCEXB gives the 10 ns edge
XMX ENXB ENX GND GND sg13_hv_nmos w=0.3u l=2u               ; as XPX
XCEXB ENXB GND cap_cmim w=6u l=6u                           ; about 55 fF, sets the ENXB edge

* SLOW ENABLES
* ENA and ENB are current-starved, so they ramp in 3 to 5 us and every
* switch they drive lets go of its node slowly. Each main pull-up is gated by
* the other enable, so at EN high ENB falls before ENA rises, and at EN low ENA
* falls, and so turns the pass device off, before ENB cuts the bias of ldo_ea.
* Keepers of 0.25 uA carry current through each enabled level, so a kick must
* exceed that to push it past a rail. The switches sit on the output side, so
* the sources of the current copies never move and kick neither PB nor IBIAS.
XPBU1 nbu1 PB VIN VIN sg13_hv_pmos w=4u l=4u              ; 1 uA up while ENA is low
XPBU2 nbu0 PB nbu1 VIN sg13_hv_pmos w=16u l=1u              ; cascode, W/L 16x the lower device
XPBS ENB ENA nbu0 VIN sg13_hv_pmos w=1u l=0.5u             ; switch
XPBK1 nbk1 PB VIN VIN sg13_hv_pmos w=1u l=4u               ; 0.25 uA up, always on
XPBK2 ENB PB nbk1 VIN sg13_hv_pmos w=4u l=1u                ; cascode, W/L 16x the lower device
XMBS ENB ENX nbd0 GND sg13_hv_nmos w=1u l=0.5u             ; switch
XMBD2 nbd0 IBIAS nbd1 GND sg13_hv_nmos w=6.4u l=1u         ; 2 uA down while ENX is high
XMBD1 nbd1 IBIAS GND GND sg13_hv_nmos w=1.6u l=4u           ; lower device, 2 uA at 0.8 of a unit's W/L
XPBH ENB BIASOK VIN VIN sg13_hv_pmos w=1u l=0.5u           ; ENB high while IBIAS is absent
XCEB ENB GND cparasitic c=10f
XCBU ENB VIN cap_cmim w=26u l=26u                          ; about 1 pF, ramps of 0.7 V/us at EN high

XPAU1 nau1 PB VIN VIN sg13_hv_pmos w=4u l=4u              ; 1 uA up while ENB is low
XPAU2 nau0 PB nau1 VIN sg13_hv_pmos w=16u l=1u              ; cascode, W/L 16x the lower device
XPAS ENA ENB nau0 VIN sg13_hv_pmos w=1u l=0.5u             ; switch
XMAS ENA ENXB nad0 GND sg13_hv_nmos w=1u l=0.5u            ; switch
XMAD2 nad0 IBIAS nad1 GND sg13_hv_nmos w=6.4u l=1u         ; 2 uA down while ENX is low
XMAD1 nad1 IBIAS GND GND sg13_hv_nmos w=1.6u l=4u           ; lower device, 2 uA at 0.8 of a unit's W/L
XMAK2 ENA IBIAS nak1 GND sg13_hv_nmos w=1.6u l=2u          ; 0.25 uA down, always on
XMAK1 nak1 IBIAS GND GND sg13_hv_nmos w=0.4u l=8u           ; lower device, 0.25 uA at 0.1 of a unit's W/L
XMAH ENA NOBIAS GND GND sg13_hv_nmos w=1u l=0.5u           ; ENA low while IBIAS is absent
XCEA ENA GND cparasitic c=10f
XCAD ENA GND cap_cmim w=26u l=26u                          ; as XCBU

* PMOS REFERENCE, ENABLED
XMS1 ns1 IBIAS GND GND sg13_hv_nmos w=2u l=4u             ; one unit, 2.5 uA
XMS2 ns2 IBIAS ns1 GND sg13_hv_nmos w=8u l=1u
XMS3 PG ENX ns2 GND sg13_hv_nmos w=2u l=0.5u              ; switch on the early enable, PG sits at 0.58 V or more
XPD1 pd1 PG VIN VIN sg13_hv_pmos w=10u l=4u               ; one PMOS unit, VSG under 1.05 V at ss -40 C
XPD2 PG PG pd1 VIN sg13_hv_pmos w=40u l=1u ng=2
* PG to VIN turns every PMOS copy off. PG falls on ENX, ahead of everything
* that ENB and ENA release, and rises on a 1 uA copy in about 1 us. The
* capacitor carries PG up with a step of VIN, which a 1 uA pull-up could not,
* and without it the operating-point transient failed.
XPUL1 npl1 PB VIN VIN sg13_hv_pmos w=4u l=4u                ; 1 uA, 0.4 of a PMOS unit
XPUL2 npl2 PB npl1 VIN sg13_hv_pmos w=16u l=1u              ; cascode, W/L 16x the lower device
XPU PG ENX npl2 VIN sg13_hv_pmos w=1u l=0.5u              ; switch on the PG side, where it carries the current
XCPGU PG VIN cap_cmim w=26u l=26u                          ; about 1 pF
XCPG PG GND cparasitic c=10f

* IEN AND ITN SOURCES
XPE1 pe1 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2          ; two units, 5 uA
XPE2 IEN PG pe1 VIN sg13_hv_pmos w=80u l=1u ng=4
XPT1 pt1 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2
XPT2 ITN PG pt1 VIN sg13_hv_pmos w=80u l=1u ng=4

* NMOS REFERENCE, ENABLED
* IEP and ITP hang off their own diode NG, fed from PG, so that they can be cut
* without touching IBIAS, which must keep its path.
XPF1 pf1 PG VIN VIN sg13_hv_pmos w=10u l=4u               ; one unit, 2.5 uA
XPF2 NG PG pf1 VIN sg13_hv_pmos w=40u l=1u ng=2
XMG1 ng1 NG GND GND sg13_hv_nmos w=2u l=4u
XMG2 NG NG ng1 GND sg13_hv_nmos w=8u l=1u
* NG to GND turns every NMOS copy off. The switch is long, so the 2.5 uA from
* XPF2 overcomes it only below about 1.25 V of ENB: NG lets go after PG has fallen
* and falls after the middle-node holds have closed. A 5 uA copy below it and
* the capacitor keep that fall near 0.2 us.
XMGD NG ENB ngx GND sg13_hv_nmos w=1u l=10u               ; 2.5 uA at VGS 1.25 V, ff 125 C
XMGL2 ngx IBIAS ngl1 GND sg13_hv_nmos w=16u l=1u ng=2       ; cascode, W/L 16x the lower device
XMGL1 ngl1 IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=2      ; two units
XNGH NG NOBIAS GND GND sg13_hv_nmos w=1u l=0.5u           ; NG low while IBIAS is absent
XCNGS NG GND cap_cmim w=16u l=16u                          ; about 380 fF
XCNG NG GND cparasitic c=10f

* IEP AND ITP SINKS
XME1 me1 NG GND GND sg13_hv_nmos w=4u l=4u ng=2           ; two units, 5 uA
XME2 IEP NG me1 GND sg13_hv_nmos w=16u l=1u ng=2
XMT1 mt1 NG GND GND sg13_hv_nmos w=4u l=4u ng=2
XMT2 ITP NG mt1 GND sg13_hv_nmos w=16u l=1u ng=2

* MIDDLE-NODE HOLDS
* Disabled, both devices of each self-cascode are off and their middle node
* floated, to be kicked 0.1 V above VIN and 0.3 V below GND by the gate. Each
* node has two holds in parallel. The one on ENX or ENXB closes first at EN
* low, before PG rises and NG falls. The one on the slow ENA or ENB opens last
* at EN high, after the node's current flows, so neither edge kicks it.
XHD pd1 ENX VIN VIN sg13_hv_pmos w=0.5u l=0.5u              ; carries no current, so smallest; one closes early, one opens late
XHDL pd1 ENA VIN VIN sg13_hv_pmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHE pe1 ENX VIN VIN sg13_hv_pmos w=0.5u l=0.5u              ; carries no current, so smallest; one closes early, one opens late
XHEL pe1 ENA VIN VIN sg13_hv_pmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHT pt1 ENX VIN VIN sg13_hv_pmos w=0.5u l=0.5u              ; carries no current, so smallest; one closes early, one opens late
XHTL pt1 ENA VIN VIN sg13_hv_pmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHF pf1 ENX VIN VIN sg13_hv_pmos w=0.5u l=0.5u              ; carries no current, so smallest; one closes early, one opens late
XHFL pf1 ENA VIN VIN sg13_hv_pmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHG ng1 ENXB GND GND sg13_hv_nmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHGL ng1 ENB GND GND sg13_hv_nmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHM me1 ENXB GND GND sg13_hv_nmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHML me1 ENB GND GND sg13_hv_nmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHN mt1 ENXB GND GND sg13_hv_nmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XHNL mt1 ENB GND GND sg13_hv_nmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late

* KEEPERS OF THE CUT TEST LINES
* While disabled both ends of ITN and ITP are off, and the gate swings of PG
* and NG kicked them 0.4 to 0.5 V beyond the rails. These hold them instead.
* Paired as the holds above, for the same reason.
XKN ITN ENX VIN VIN sg13_hv_pmos w=0.5u l=0.5u            ; ITN to VIN while disabled; carries no current, so small
XKNL ITN ENA VIN VIN sg13_hv_pmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late
XKP ITP ENXB GND GND sg13_hv_nmos w=0.5u l=0.5u           ; ITP to GND while disabled; as small, same reason
XKPL ITP ENB GND GND sg13_hv_nmos w=0.5u l=0.5u             ; carries no current, so smallest; one closes early, one opens late

* IEP to VIN while disabled. Left floating it stayed near 3.0 V, so VCN in
* ldo_ea held the NMOS buffer on, GATE sat 0.17 V below VIN and the pass
* device leaked VOUT up. The keeper is weaker than the 5 uA sink, so at EN
* high IEP falls as soon as NG rises, and VCN is up before ENB releases IEN.
* At EN low IEP rises only once NG has fallen.
XKE IEP ENA VIN VIN sg13_hv_pmos w=0.4u l=20u             ; under 2 uA at ff 125 C, 3.6 V

.ends ldo_bias
