* Supply decoupling through the package, 1 GHz ripple on VCC

.param vdd=1.2 vcc=2.5
.param ripple=50m fripple=1g

* PACKAGE
vvcc_board vcc_board 0 dc {vcc} ac 1 sin({vcc} {ripple/2} {fripple})
rpkg_vcc vcc_board vcc_pkg 0.1
lpkg_vcc vcc_pkg vcc 1n
vvdd_board vdd_board 0 dc {vdd}
rpkg_vdd vdd_board vdd_pkg 0.1
lpkg_vdd vdd_pkg vdd 1n

* DIE
xdecap vcc vdd 0 decap

* LANE LOAD
* The resistors stand for the lane at tt, 110 mA from VCC and 15 mA from VDD.
rload_vcc vcc 0 22.7
rload_vdd vdd 0 80

.control
set num_threads=1

* RESONANCE
ac dec 400 10meg 10g
let gain_db = vdb(vcc)
let npoints = length(gain_db)
let peak = gain_db[0]
let fpeak = frequency[0]
let index = 1
while index < npoints
  if gain_db[index] > peak
    let peak = gain_db[index]
    let fpeak = frequency[index]
  end
  let index = index + 1
end
let edge = peak - 3
let found = 0
let band_low = 0
let band_high = 0
let index = 0
while index < npoints
  if gain_db[index] >= edge
    if found = 0
      let band_low = real(frequency[index])
      let found = 1
    end
    let band_high = real(frequency[index])
  end
  let index = index + 1
end
let resonance_mhz = real(fpeak)/1e6
let resonance_peak_db = real(peak)
let resonance_q = real(fpeak)/(band_high - band_low)
meas ac ripple_gain_1g find vm(vcc) at=1g
let die_ripple_ac_mvpp = 50*ripple_gain_1g
print resonance_mhz resonance_peak_db resonance_q die_ripple_ac_mvpp

* RIPPLE, 60 CYCLES
tran 5p 60n 0 5p
meas tran vcc_high max v(vcc) from=50n to=60n
meas tran vcc_low min v(vcc) from=50n to=60n
let die_ripple_mvpp = (vcc_high - vcc_low)*1e3
print die_ripple_mvpp
.endc

.end
