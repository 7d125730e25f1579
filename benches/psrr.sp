* psrr: ripple on VIN to VOUT at 3 mA
.include ../ip/ldo_top.sp

* SOURCES
* VIN, EN and ILOAD follow their pwl only in the power-up transient below, and
* the operating point sees their dc values. EN rises once VIN is up, and the
* load steps in once the output is up, as in the stability bench.
VIN vin 0 dc {vdd} ac 1 pwl(0 0 2u {vdd})        ; ac only names the noise input
VREFS vrefs 0 1.0
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 dc 0.9 pwl(0 0.3 3u 0.3 3.01u 0.9)
REN ens en 1k
VTM0 tm0s 0 0.3
RTM0 tm0s tm0 1k
VTM1 tm1s 0 0.3
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p

ILOAD vout 0 dc 3m pwl(0 0 10u 0 11u 3m)

* OPERATING POINT AND TRANSFER
* Newton from zero runs away in this circuit, and ngspice solves an operating
* point after a transient only for an analysis that follows it in the same
* run, so the transfer from VIN to VOUT comes from a noise analysis with VIN
* as its input: its input-referred noise is the output noise over that
* transfer.
.option keepopinfo
.tran 20n 16u uic
.noise v(vout) vin dec 20 100 10meg

.control
run
setplot op1

* OPERATING POINT CHECK
let supply = v(vin)
let enable = v(xdut.ena)
let output = v(vout)
if enable < 0.9*supply or output < 1.14 or output > 1.26
  echo "Error: operating point is not regulating: ENA $&enable V, VOUT $&output V"
end

setplot noise1
write psrr.raw inoise_spectrum onoise_spectrum
let rej = db(inoise_spectrum) - db(onoise_spectrum)

* The sweep holds 10 kHz and 1 MHz exactly, and meas does not read noise plots
let at_10k = abs(frequency / 10k - 1) lt 1e-6
let at_1m = abs(frequency / 1meg - 1) lt 1e-6
let points = length(frequency)
let hits_10k = mean(at_10k) * points
let hits_1m = mean(at_1m) * points
if hits_10k ne 1 or hits_1m ne 1
  echo "Error: the noise sweep misses 10 kHz or 1 MHz"
end
let psrr_10k = mean(rej * at_10k) * points
let psrr_1m = mean(rej * at_1m) * points
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_1m_db = $&psrr_1m"
.endc
.end
