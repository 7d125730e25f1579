* LEVEL SHIFT
.subckt ldo_test_shift IN INB ON OFF VIN VOUT GND ENA ENB

* inverter on VOUT
XPI INB IN VOUT VOUT sg13_hv_pmos w=1u l=0.5u   ; logic speed only
XNI INB IN GND GND sg13_hv_nmos w=0.5u l=0.5u

* cross-coupled latch on VIN
XPA ON OFF VIN VIN sg13_hv_pmos w=0.3u l=4u     ; weak, so a 1.2 V pull-down wins at ss -40 C and VIN 3.6 V
XPB OFF ON VIN VIN sg13_hv_pmos w=0.3u l=4u
XNA OFF IN SET GND sg13_hv_nmos w=2u l=0.5u     ; Vgs is only VOUT
XNE SET ENA GND GND sg13_hv_nmos w=2u l=0.5u    ; IN counts only once ENB has let go of ON, so the two never fight
XNB ON INB GND GND sg13_hv_nmos w=2u l=0.5u
XND ON ENB GND GND sg13_hv_nmos w=1u l=0.5u     ; forces OFF while disabled, whatever IN and VOUT do
XNS SET ENB GND GND sg13_hv_nmos w=1u l=0.5u    ; holds SET while XNE is off

XCON ON GND cparasitic c=3f
XCOFF OFF GND cparasitic c=3f
* Gate capacitors to VIN, full while their node is low: they hold a low latch
* node against the Miller kick of the other one falling. A cross-coupled NMOS
* hold did better but made the operating point fail, since it turns the latch
* into a full CMOS one.
XCKON VIN ON VIN VIN sg13_hv_pmos w=12u l=6u         ; about 320 fF against 1.5 fF of gate-drain from the falling node
XCKOFF VIN OFF VIN VIN sg13_hv_pmos w=12u l=6u       ; same, for the other node
* Crossed capacitors: as one latch node falls by VIN, the weak PMOS's channel
* couples about 1.5 fF of it into the other, low node's gate and kicks it under
* GND. The input of the same edge moves the other way a few ns earlier, so a
* capacitor from each node to the input that falls with its partner cancels it.
XCXON ON IN cap_cmim w=2.6u l=2.6u                     ; about 10 fF: 1.2 V of IN against about 1.5 fF of 3.6 V from OFF falling, with margin for the NMOS overlap on the same node; 5 fF left 7 mV
XCXOFF OFF INB cap_cmim w=2.6u l=2.6u                  ; same, INB against ON falling
.ends ldo_test_shift


.subckt ldo_test VIN VOUT GND VFB ATEST ASENSE LOAD_ON BUF_ON ITN ITP ENA ENB

* ENABLES
* The logic's edges take under 1 ns. Behind an RC of 6 ns they take 12 to
* 19 ns from 10 to 90% and kick the latch and the switches that they drive
* far less, and the cell that drives the pin sees only the resistor. A
* 600 fF load right on the pin made the flow drive it with a buf_8, whose
* faster edge kicked harder.
XRFL LOAD_ON LOAD_SLOW GND rppd w=1u l=38u             ; 10 kohm, with XCFL 6 ns, well above the cell's edge and far below the load's 1 us ramp
XCFL LOAD_SLOW GND cap_cmim w=20u l=20u                ; about 600 fF, sets the 6 ns with XRFL
XRFB BUF_ON BUF_SLOW GND rppd w=1u l=38u               ; as XRFL
XCFB BUF_SLOW GND cap_cmim w=20u l=20u                 ; as XCFL
XSHIFTLOAD LOAD_SLOW LOAD_ONB LOAD_EN LOAD_DIS VIN VOUT GND ENA ENB ldo_test_shift
XSHIFTBUF BUF_SLOW BUF_ONB BUF_EN BUF_DIS VIN VOUT GND ENA ENB ldo_test_shift

* LOAD REFERENCE
* ITN is cut here rather than diverted, so the bias mirror saturates and carries nothing while the load is off.
XTP ITN LOAD_CUT REF ITN sg13_hv_pmos w=10u l=0.5u     ; own well on ITN, so at VIN 1.6 V the pin sits only 40 mV above REF

* ITN must be cut when XNCR opens, or it charges REF and the load gate and the
* load current rises by 1.7 mA at ss -40 C before it ramps down. The latch's
* own high side rises through its weak PMOS in up to 1 us, so the cut comes
* from the fast-falling side through an inverter.
XPCUT LOAD_CUT LOAD_EN VIN VIN sg13_hv_pmos w=1u l=0.5u     ; inverter, logic speed only
XNCUT LOAD_CUT LOAD_EN GND GND sg13_hv_nmos w=0.5u l=0.5u   ; inverter, logic speed only
XNCR REF LOAD_SLOW CASR GND sg13_hv_nmos w=4u l=0.5u    ; cascode at VOUT while on, copies the load's drain voltage onto XNR
XNR CASR REF GND GND sg13_hv_nmos w=4u l=1u            ; unit finger, 5 uA, Vgs 0.65 to 0.85 V over corners
XNCH CASR LOAD_DIS GND GND sg13_hv_nmos w=1u l=0.5u    ; holds CASR while both devices above are off, on the latch, which rides out LOAD_ON's glitch as VOUT rises
XCREF REF GND cap_cmim w=26u l=26u                     ; about 1 pF to GND, so the switch's gate edge kicks REF by millivolts only and a step of VIN does not

* RAMP
* On, the gate charges from REF through R_ramp. Off, XNCR opens the diode, so
* REF follows the gate, and XNFALL discharges both with a near-constant current.
XRRAMP REF GATE GND rppd w=0.5u l=173u                 ; 90 kohm, 10-90% in 2.1 to 2.3 us
XNFALL GATE LOAD_ONB GND GND sg13_hv_nmos w=1u l=60u   ; gate at VOUT, 90-10% in 1.2 to 3.3 us with the keeper below
XNHARD GATE ENB GND GND sg13_hv_nmos w=1u l=0.5u       ; hard off while disabled
* XNFALL's gate is VOUT, so in Newton's first steps the gate had no DC path
* that held at 0 V, and up to one operating point in ten failed in the
* accuracy sweep. The long device is a resistor of a few megohms with its gate
* on VIN, which never moves, switched in only while the load is off. Gated by
* LOAD_CUT itself, its gate kicked the load gate 0.14 V low.
XNKS GATE LOAD_CUT NKEEP GND sg13_hv_nmos w=0.3u l=0.5u     ; switch in series with the keeper, smallest device
XNKL NKEEP VIN GND GND sg13_hv_nmos w=0.3u l=100u      ; 0.2 to 0.6 uA from the gate at 0.65 V
XNKC NKEEP NKEEP GND GND sg13_hv_nmos w=0.3u l=1u      ; clamp, since with VIN under a threshold the model drove the floating node to 6 V
XCGATE GATE GND cparasitic c=20f

* LOAD MIRROR
XNCO VOUT VOUT CASO GND sg13_hv_nmos w=2400u l=0.5u ng=600   ; gate at VOUT keeps XNO at 0.33 to 0.5 V Vds
XNO CASO GATE GND GND sg13_hv_nmos w=2400u l=1u ng=600       ; 600 unit fingers of XNR, 3 mA
XCCASO CASO GND cparasitic c=20f

* BUFFER BIAS
XSPN ITP BUF_EN PBIAS GND sg13_hv_nmos w=2u l=0.5u     ; ITP pin stays above 0.6 V at VIN 1.6 V
XSPP ITP BUF_DIS PBIAS VIN sg13_hv_pmos w=1u l=0.5u
XPB PBIAS PBIAS VIN VIN sg13_hv_pmos w=16u l=2u        ; 5 uA diode for ITP, Vsg 0.7 to 0.95 V
XPT NBIAS PBIAS VIN VIN sg13_hv_pmos w=16u l=2u        ; 5 uA copy
XNB NBIAS NBIAS GND GND sg13_hv_nmos w=10u l=2u ng=2   ; 5 uA, Vgs 0.6 to 0.8 V
XNBD NBIAS BUF_DIS GND GND sg13_hv_nmos w=1u l=0.5u
XNT TAIL NBIAS GND GND sg13_hv_nmos w=5u l=2u          ; 2.5 uA tail, Vdsat near 0.1 V for the 0.26 V tail at ss -40 C
XNS ATEST NBIAS GND GND sg13_hv_nmos w=20u l=2u ng=4   ; 10 uA sink, keeps stage 2 biased without the pin load
XCPBIAS PBIAS GND cparasitic c=5f
XCNBIAS NBIAS GND cparasitic c=5f

* BUFFER STAGE 1
XN1 OUT1 VFB TAIL GND sg13_hv_nmos w=40u l=2.5u ng=4   ; 100 um^2 for 1 mV sigma, weak inversion for headroom and under 0.2 pF at VFB
XN2 MIR ASENSE TAIL GND sg13_hv_nmos w=40u l=2.5u ng=4
XP1 OUT1 MIR VIN VIN sg13_hv_pmos w=10u l=4u ng=2      ; Vsg 0.92 V at ss -40 C leaves 0.4 V on XN2 at VIN 1.6 V
XP2 MIR MIR VIN VIN sg13_hv_pmos w=10u l=4u ng=2
XPOFF OUT1 BUF_EN VIN VIN sg13_hv_pmos w=1u l=0.5u     ; holds stage 2 off
XCOUT1 OUT1 GND cparasitic c=5f
XCMIR MIR GND cparasitic c=5f
XCTAIL TAIL GND cparasitic c=5f

* BUFFER STAGE 2
XPO ATEST OUT1 VIN VIN sg13_hv_pmos w=200u l=1u ng=20  ; 110 uA at 1.0 V out, Vsd 0.6 V at VIN 1.6 V
XRZ OUT1 ZERO GND rppd w=1u l=19.2u                    ; 5 kohm, pushes the Miller zero into the left half plane
XCC ZERO ATEST cap_cmim w=57.7u l=57.7u                ; 5 pF, unity gain near 0.8 MHz, 65 deg margin at tt
XCATEST ATEST GND cparasitic c=20f

.ends ldo_test
