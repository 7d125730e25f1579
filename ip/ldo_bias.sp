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
XMR RX EN GND GND sg13_hv_nmos w=10u l=1u                 ; 0.1 uA per square at the trip point
XCRX RX GND cparasitic c=5f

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
XPN1 nn1 RX VIN VIN sg13_hv_pmos w=2u l=0.5u               ; ENX = NOR(RX, NOBIAS)
XPN2 ENX NOBIAS nn1 VIN sg13_hv_pmos w=2u l=0.5u
XMN1 ENX RX GND GND sg13_hv_nmos w=1u l=0.5u
XMN2 ENX NOBIAS GND GND sg13_hv_nmos w=1u l=0.5u
XCEX ENX GND cparasitic c=3f

XPB1 ENB ENX VIN VIN sg13_hv_pmos w=2u l=0.5u
XMB1 ENB ENX GND GND sg13_hv_nmos w=1u l=0.5u
XPA1 ENA ENB VIN VIN sg13_hv_pmos w=4u l=0.5u             ; drives the switches in ldo_ea and ldo_test
XMA1 ENA ENB GND GND sg13_hv_nmos w=2u l=0.5u
XCEB ENB GND cparasitic c=10f
XCBU ENB VIN cap_cmim w=6u l=6u                            ; about 55 fF
XCEA ENA GND cparasitic c=10f

* PMOS REFERENCE, ENABLED
XMS1 ns1 IBIAS GND GND sg13_hv_nmos w=2u l=4u             ; one unit, 2.5 uA
XMS2 ns2 IBIAS ns1 GND sg13_hv_nmos w=8u l=1u
XMS3 PG ENA ns2 GND sg13_hv_nmos w=2u l=0.5u              ; switch, PG sits at 0.58 V or more
XPD1 pd1 PG VIN VIN sg13_hv_pmos w=10u l=4u               ; one PMOS unit, VSG under 1.05 V at ss -40 C
XPD2 PG PG pd1 VIN sg13_hv_pmos w=40u l=1u ng=2
XPU PG ENA VIN VIN sg13_hv_pmos w=1u l=0.5u               ; PG to VIN turns every PMOS copy off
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
XMGD NG ENB GND GND sg13_hv_nmos w=1u l=0.5u              ; NG to GND turns every NMOS copy off
XCNG NG GND cparasitic c=10f

* IEP AND ITP SINKS
XME1 me1 NG GND GND sg13_hv_nmos w=4u l=4u ng=2           ; two units, 5 uA
XME2 IEP NG me1 GND sg13_hv_nmos w=16u l=1u ng=2
XMT1 mt1 NG GND GND sg13_hv_nmos w=4u l=4u ng=2
XMT2 ITP NG mt1 GND sg13_hv_nmos w=16u l=1u ng=2

* KEEPERS OF THE CUT TEST LINES
* While disabled both ends of ITN and ITP are off, and the gate swings of PG
* and NG kicked them 0.4 to 0.5 V beyond the rails. These hold them instead.
XKN ITN ENA VIN VIN sg13_hv_pmos w=1u l=0.5u              ; ITN to VIN while ENA is low; carries no current, so small
XKP ITP ENB GND GND sg13_hv_nmos w=1u l=0.5u              ; ITP to GND while ENB is high; as small, same reason

.ends ldo_bias
