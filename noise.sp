* rhigh 184 um with 2 pF cmim, noise at VCPF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
v1 vcp 0 dc 2.6 ac 1
xrf vcp vcpf 0 rhigh w=0.5u l=184u
xcf vcpf 0 cap_cmim w=36u l=36u
.control
op
let rr=2.6/abs(@n.xrf.nr1[i]) 
print v(vcpf)
ac dec 50 1e3 1e7
meas ac f3db when vdb(vcpf)=-3.0103
meas ac a1m find vdb(vcpf) at=1e6
noise v(vcpf) v1 dec 50 100 1e6
setplot noise1
print onoise_spectrum[0] 
meas noise n1k find onoise_spectrum at=1e3
meas noise n100k find onoise_spectrum at=1e5
setplot noise2
print onoise_total
.endc
.end
