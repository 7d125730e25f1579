.subckt ldo_ea VIN GND INP INN GATE CBN CBP IEN IEP ENA ENB

* BIAS REFERENCES
XMNB NB IEN GND GND sg13_hv_nmos w=18u l=2u ng=20      ; NMOS unit, gm/ID 14 at 5 uA
XMNBC IEN VCN NB GND sg13_hv_nmos w=4u l=0.5u ng=2     ; holds NB at the level of CBN
XMPB PB IEP VIN VIN sg13_hv_pmos w=16u l=1u ng=4       ; PMOS unit, gm/ID 12 at 5 uA
XMPBC IEP VCP PB VIN sg13_hv_pmos w=10u l=0.5u ng=2    ; holds PB at the level of CBP

* CASCODE BIAS
XMPCS VCN IEP VIN VIN sg13_hv_pmos w=8u l=1u ng=2      ; 2.5 uA
XMNCB VCN VCN NCB GND sg13_hv_nmos w=0.8u l=2u ng=2    ; gm/ID 5, VCN one Vdsat above the buffer's VGS
XRCB NCB GND GND rppd w=0.5u l=80u                     ; 42 kohm at 2.5 uA, lifts VCN by the drop on XRNF
XMNCS VCP IEN GND GND sg13_hv_nmos w=9u l=2u ng=10     ; 2.5 uA
XMPCB VCP VCP VIN VIN sg13_hv_pmos w=4u l=2u ng=2      ; gm/ID 6, VCP one Vdsat below the buffer's gate

* Above about 140 kHz the PMOS buffer's gate stays at the filter's level while VIN
* moves, so VIN's ripple across XMPF and XMPO flows through XMPC into GATE and
* GATE follows VIN. The stage-1 cascodes stay on VCP.
XRF1 VCP VCPM GND rhigh w=0.5u l=92u                   ; 500 kohm in two, fits beside the rppd row
XRF2 VCPM VCPF GND rhigh w=0.5u l=92u
XCF VCPF GND cap_cmim w=36u l=36u                      ; 2 pF

* STAGE 1
XMT TAIL IEN GND GND sg13_hv_nmos w=14.4u l=2u ng=16   ; 4 uA, saturated down to a 0.19 V tail at ss -40 C, 1.6 V
XM1 D1 INP TAIL GND sg13_hv_nmos w=16u l=4u ng=4       ; 64 um2, gm/ID 14, gm sets the light-load crossover
XM2 D2 INN TAIL GND sg13_hv_nmos w=16u l=4u ng=4
XMP1 P1 D1 VIN VIN sg13_hv_pmos w=8u l=2u ng=4         ; diode loads at L = 2 um, a lower gm/ID for less noise
XMP1C D1 VCP P1 VIN sg13_hv_pmos w=10u l=0.5u ng=2
XMP2 P2 D2 VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XMP2C D2 VCP P2 VIN sg13_hv_pmos w=10u l=0.5u ng=2     ; cascoded diodes copy at the output's VSD

* NMOS-SIDE MIRROR
XMP3 P3 D1 VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XMP3C D3 VCP P3 VIN sg13_hv_pmos w=10u l=0.5u ng=2     ; keeps the copy of M1's current independent of VIN
XMN3 D3 D3 GND GND sg13_hv_nmos w=3.6u l=4u ng=4       ; plain diode, a cascode here overshot at turn-on; gm/ID 8 for matching

* OUTPUT BRANCH
XMPO CBP D2 VIN VIN sg13_hv_pmos w=12u l=2u ng=6       ; B = 1.5, the fixed devices' noise at the input falls as 1/B
XMPF CBP IEP VIN VIN sg13_hv_pmos w=200u l=3.5u ng=20  ; fixed 14 uA, 700 um2 for 0.2% sigma at VSD 0.17 V
XMPC GATE VCPF CBP VIN sg13_hv_pmos w=48u l=0.5u ng=8  ; PMOS current buffer at 17.4 uA, 14.4 fixed and 3 from XMPO
XMNC GATE VCN CBN GND sg13_hv_nmos w=24u l=0.5u ng=4   ; NMOS current buffer, as XMPC
XMNF CBN NF SF GND sg13_hv_nmos w=250u l=8u ng=20      ; copy of XMPR, 2000 um2 for 0.2% sigma
XRNF SF GND GND rppd w=4u l=114u                       ; 7.5 kohm, gm*R of 1.5 makes the sink 2.5 times less sensitive to VT
XMNO CBN D3 GND GND sg13_hv_nmos w=5.4u l=4u ng=6      ; B = 1.5

* FIXED SINK REFERENCE
* The sink is a copy of a replica of XMPF rather than of IEN, so the two 14 uA
* currents share one reference and only the four large devices set their
* difference. Every microampere of difference moves VFB by 37 mV. Both NMOS
* devices sit on equal source resistors, which cut the sink's part of it.
XMPR PR IEP VIN VIN sg13_hv_pmos w=200u l=3.5u ng=20   ; same as XMPF
XMPRC NF VCPF PR VIN sg13_hv_pmos w=48u l=0.5u ng=8    ; holds PR at the level of CBP
XMND ND NF SD GND sg13_hv_nmos w=250u l=8u ng=20       ; same as XMNF
XRND SD GND GND rppd w=4u l=114u                       ; same as XRNF
XMNDC NF VCN ND GND sg13_hv_nmos w=24u l=0.5u ng=4     ; holds ND at the level of CBN

* DISABLE
XMPU GATE ENA VIN VIN sg13_hv_pmos w=2u l=0.45u ng=4   ; holds the pass device off
XMSN IEN ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=2
XMS3 D3 ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=2
XMSF NF ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=2
XMS1 D1 ENA VIN VIN sg13_hv_pmos w=1u l=0.45u ng=2
XMS2 D2 ENA VIN VIN sg13_hv_pmos w=1u l=0.45u ng=2

* Hold the buffers' sources at their enabled levels, because CC2 charged from
* GATE at turn-on pulled GATE down by 1.4 V and VOUT to 2.3 V at tt.
XMSP CBP ENA VIN VIN sg13_hv_pmos w=2u l=0.45u ng=4
XMSN2 CBN ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=2
.ends ldo_ea
