* noise: output noise at 3 mA with the bench reference through 10 kohm
.include ../ip/ldo_top.sp

* SOURCES
* As in the PSRR bench, the operating point is the end of a power-up
* transient, and the noise analysis follows it in the same run.
VIN vin 0 dc {vdd} pwl(0 0 2u {vdd})
VREFS vrefs 0 dc 1.0 ac 1                       ; ac only names the noise input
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

* The bench source VREFS is only the transfer's reference, so onoise_spectrum
* is the regulator's own output noise, the 10 kohm of the reference included.
.option keepopinfo
.tran 20n 16u uic
.noise v(vout) vrefs dec 50 10 1meg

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
write noise.raw onoise_spectrum
let f = frequency
let psd = onoise_spectrum * onoise_spectrum
let points = length(f)

* SPOT DENSITIES
* The sweep holds every decade exactly, and meas does not read noise plots.
let at_1k = abs(f / 1k - 1) lt 1e-6
let at_10k = abs(f / 10k - 1) lt 1e-6
let at_100k = abs(f / 100k - 1) lt 1e-6
let at_1m = abs(f / 1meg - 1) lt 1e-6
let hits = (mean(at_1k) + mean(at_10k) + mean(at_100k) + mean(at_1m)) * points
if hits ne 4
  echo "Error: the noise sweep misses a decade point"
end
let d_1k = mean(onoise_spectrum * at_1k) * points * 1e9
let d_10k = mean(onoise_spectrum * at_10k) * points * 1e9
let d_100k = mean(onoise_spectrum * at_100k) * points * 1e9
let d_1m = mean(onoise_spectrum * at_1m) * points * 1e9
echo "density_1k_nv = $&d_1k"
echo "density_10k_nv = $&d_10k"
echo "density_100k_nv = $&d_100k"
echo "density_1m_nv = $&d_1m"

* BANDS
* Trapezoids of the power density between neighbouring points, each counted
* in a band when both of its ends lie inside it.
let lower = psd[0, points - 2]
let upper = psd[1, points - 1]
let flow = f[0, points - 2]
let fhigh = f[1, points - 1]
let slices = (lower + upper) / 2 * (fhigh - flow)
let count = points - 1
let in_audio = (flow gt 10 * (1 - 1e-9)) * (fhigh lt 100k * (1 + 1e-9))
let in_wide = (flow gt 100 * (1 - 1e-9)) * (fhigh lt 1meg * (1 + 1e-9))
let n_10_100k = sqrt(mean(slices * in_audio) * count) * 1e6
let n_100_1m = sqrt(mean(slices * in_wide) * count) * 1e6
echo "noise_10_100k_uv = $&n_10_100k"
echo "noise_100_1m_uv = $&n_100_1m"
.endc
.end
