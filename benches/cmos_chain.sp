CMOS receive chain: two cml_to_cmos, tspc_demux14 and cmos_divider at 1.25 Gb/s

.param vcc=2.5 vdd=1.2
.param cm={vcc-0.2} sw=0.075
.csparam vddval={vdd}
.include ../circuits/cml_to_cmos.spice
.include ../circuits/tspc_demux14.spice
.include ../circuits/cmos_divider.spice

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ibdat vdd ibdat dc 100u
ibclk vdd ibclk dc 100u

* CML CLOCK, 1.25 GHZ, 300 MVPPD
vckp clkp 0 pulse({cm-sw} {cm+sw} 0.985n 30p 30p 370p 800p)
vckn clkn 0 pulse({cm+sw} {cm-sw} 0.985n 30p 30p 370p 800p)
rckp clkp ckinp 200
rckn clkn ckinn 200
xcckp ckinp 0 cparasitic c=20f
xcckn ckinn 0 cparasitic c=20f

* CML DATA, PRBS7, CHANGES ON THE FALLING CLOCK EDGE
vdatp datap 0 pwl(
+ 0 {cm-sw} 5.3850n {cm-sw} 5.4150n {cm+sw} 6.1850n {cm+sw} 6.2150n {cm-sw} 10.1850n {cm-sw}
+ 10.2150n {cm+sw} 11.7850n {cm+sw} 11.8150n {cm-sw} 14.9850n {cm-sw} 15.0150n {cm+sw} 15.7850n {cm+sw}
+ 15.8150n {cm-sw} 16.5850n {cm-sw} 16.6150n {cm+sw} 17.3850n {cm+sw} 17.4150n {cm-sw} 19.7850n {cm-sw}
+ 19.8150n {cm+sw} 22.9850n {cm+sw} 23.0150n {cm-sw} 24.5850n {cm-sw} 24.6150n {cm+sw} 25.3850n {cm+sw}
+ 25.4150n {cm-sw} 27.7850n {cm-sw} 27.8150n {cm+sw} 28.5850n {cm+sw} 28.6150n {cm-sw} 29.3850n {cm-sw}
+ 29.4150n {cm+sw} 30.9850n {cm+sw} 31.0150n {cm-sw} 32.5850n {cm-sw} 32.6150n {cm+sw} 34.9850n {cm+sw}
+ 35.0150n {cm-sw} 35.7850n {cm-sw} 35.8150n {cm+sw} 36.5850n {cm+sw} 36.6150n {cm-sw} 37.3850n {cm-sw}
+ 37.4150n {cm+sw} 38.1850n {cm+sw} 38.2150n {cm-sw} 39.7850n {cm-sw} 39.8150n {cm+sw} 43.7850n {cm+sw}
+ 43.8150n {cm-sw} 44.5850n {cm-sw} 44.6150n {cm+sw} 45.3850n {cm+sw} 45.4150n {cm-sw} 48.5850n {cm-sw}
+ 48.6150n {cm+sw} 50.9850n {cm+sw} 51.0150n {cm-sw} 53.3850n {cm-sw} 53.4150n {cm+sw} 54.1850n {cm+sw}
+ 54.2150n {cm-sw} 55.7850n {cm-sw} 55.8150n {cm+sw} 56.5850n {cm+sw} 56.6150n {cm-sw} 58.1850n {cm-sw}
+ 58.2150n {cm+sw} 59.7850n {cm+sw} 59.8150n {cm-sw} 60.5850n {cm-sw} 60.6150n {cm+sw} 62.1850n {cm+sw}
+ 62.2150n {cm-sw} 62.9850n {cm-sw} 63.0150n {cm+sw} 63.7850n {cm+sw} 63.8150n {cm-sw} 64.5850n {cm-sw}
+ 64.6150n {cm+sw} 66.1850n {cm+sw} 66.2150n {cm-sw} 66.9850n {cm-sw} 67.0150n {cm+sw} 70.1850n {cm+sw}
+ 70.2150n {cm-sw} 70.9850n {cm-sw} 71.0150n {cm+sw} 72.5850n {cm+sw} 72.6150n {cm-sw} 74.9850n {cm-sw}
+ 75.0150n {cm+sw} 76.5850n {cm+sw} 76.6150n {cm-sw}
+ )
vdatn datan 0 pwl(
+ 0 {cm+sw} 5.3850n {cm+sw} 5.4150n {cm-sw} 6.1850n {cm-sw} 6.2150n {cm+sw} 10.1850n {cm+sw}
+ 10.2150n {cm-sw} 11.7850n {cm-sw} 11.8150n {cm+sw} 14.9850n {cm+sw} 15.0150n {cm-sw} 15.7850n {cm-sw}
+ 15.8150n {cm+sw} 16.5850n {cm+sw} 16.6150n {cm-sw} 17.3850n {cm-sw} 17.4150n {cm+sw} 19.7850n {cm+sw}
+ 19.8150n {cm-sw} 22.9850n {cm-sw} 23.0150n {cm+sw} 24.5850n {cm+sw} 24.6150n {cm-sw} 25.3850n {cm-sw}
+ 25.4150n {cm+sw} 27.7850n {cm+sw} 27.8150n {cm-sw} 28.5850n {cm-sw} 28.6150n {cm+sw} 29.3850n {cm+sw}
+ 29.4150n {cm-sw} 30.9850n {cm-sw} 31.0150n {cm+sw} 32.5850n {cm+sw} 32.6150n {cm-sw} 34.9850n {cm-sw}
+ 35.0150n {cm+sw} 35.7850n {cm+sw} 35.8150n {cm-sw} 36.5850n {cm-sw} 36.6150n {cm+sw} 37.3850n {cm+sw}
+ 37.4150n {cm-sw} 38.1850n {cm-sw} 38.2150n {cm+sw} 39.7850n {cm+sw} 39.8150n {cm-sw} 43.7850n {cm-sw}
+ 43.8150n {cm+sw} 44.5850n {cm+sw} 44.6150n {cm-sw} 45.3850n {cm-sw} 45.4150n {cm+sw} 48.5850n {cm+sw}
+ 48.6150n {cm-sw} 50.9850n {cm-sw} 51.0150n {cm+sw} 53.3850n {cm+sw} 53.4150n {cm-sw} 54.1850n {cm-sw}
+ 54.2150n {cm+sw} 55.7850n {cm+sw} 55.8150n {cm-sw} 56.5850n {cm-sw} 56.6150n {cm+sw} 58.1850n {cm+sw}
+ 58.2150n {cm-sw} 59.7850n {cm-sw} 59.8150n {cm+sw} 60.5850n {cm+sw} 60.6150n {cm-sw} 62.1850n {cm-sw}
+ 62.2150n {cm+sw} 62.9850n {cm+sw} 63.0150n {cm-sw} 63.7850n {cm-sw} 63.8150n {cm+sw} 64.5850n {cm+sw}
+ 64.6150n {cm-sw} 66.1850n {cm-sw} 66.2150n {cm+sw} 66.9850n {cm+sw} 67.0150n {cm-sw} 70.1850n {cm-sw}
+ 70.2150n {cm+sw} 70.9850n {cm+sw} 71.0150n {cm-sw} 72.5850n {cm-sw} 72.6150n {cm+sw} 74.9850n {cm+sw}
+ 75.0150n {cm-sw} 76.5850n {cm-sw} 76.6150n {cm+sw}
+ )
rdatp datap dinp 200
rdatn datan dinn 200
xcdinp dinp 0 cparasitic c=20f
xcdinn dinn 0 cparasitic c=20f

* CHAIN
xcvdat dinp dinn d ibdat vcc vdd 0 cml_to_cmos
xcvclk ckinp ckinn clk ibclk vcc vdd 0 cml_to_cmos
xdem d clk load q0 q1 q2 q3 vdd 0 tspc_demux14
xdiv clk load clk312 vdd 0 cmos_divider

* LOADS
* The clock and strobe nets carry eight more demultiplexers in the lane.
xcd d 0 cparasitic c=30f
xcclk clk 0 cparasitic c=100f
xcload load 0 cparasitic c=100f
xcclk312 clk312 0 cparasitic c=50f
xcq0 q0 0 cparasitic c=25f
xcq1 q1 0 cparasitic c=25f
xcq2 q2 0 cparasitic c=25f
xcq3 q3 0 cparasitic c=25f

.control
set num_threads=1
tran 5p 82n 0 10p
let vh = vddval / 2
let period = 800p
let t0 = 1n

* PATTERN OF THE DATA SOURCE
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0

* BIT CHECK AT EVERY CLK312 RISING EDGE
* From the counter's own start state (a = b = 0), capture k holds bits 4k - 9 to 4k - 6 in q0 to q3.
let offset = -9
let first = 3
let last = 18
let errors = 0
let compared = 0
let tqmin = 1
let tqmax = 0
let k = first
while k le last
  meas tran tcap when v(clk312)=$&vh rise=$&k
  let kprev = k - 1
  meas tran tprev when v(clk312)=$&vh rise=$&kprev
  meas tran tfall when v(clk312)=$&vh fall=1 td=$&tprev
  foreach j 0 1 2 3
    meas tran qnow find v(q$j) at=$&tcap
    meas tran qold find v(q$j) at=$&tprev
    let idx = 4 * k + offset + $j
    let want = bits[idx]
    let got = qnow gt vh
    if got ne want
      let errors = errors + 1
    end
    let compared = compared + 1
    if (qnow gt vh) ne (qold gt vh)
      meas tran tq when v(q$j)=$&vh cross=1 td=$&tfall
      let delay = tq - tfall
      if delay lt tqmin
        let tqmin = delay
      end
      if delay gt tqmax
        let tqmax = delay
      end
    end
  end
  let k = k + 1
end

* SAMPLING MARGIN AT THE FIRST SHIFT STAGE
let margin = 1
let tcqmin = 1
let tcqmax = 0
let n = 1
while n lt length(bits)
  if bits[n] ne bits[n - 1]
    let tsrc = t0 + (n - 0.5) * period
    meas tran tedge when v(xdem.dd)=$&vh cross=1 td=$&tsrc
    meas tran tclk when v(xdem.ck)=$&vh rise=1 td=$&tedge
    let setup = tclk - tedge
    let hold = tedge - (tclk - period)
    if setup lt margin
      let margin = setup
    end
    if hold lt margin
      let margin = hold
    end
    meas tran tshift when v(xdem.s0)=$&vh cross=1 td=$&tclk
    let tcq = tshift - tclk
    if tcq lt tcqmin
      let tcqmin = tcq
    end
    if tcq gt tcqmax
      let tcqmax = tcq
    end
  end
  let n = n + 1
end

* STROBE AGAINST THE SHIFT REGISTER
* The shift stages change tcq after each ck rise, and the strobe must fall between those changes.
let strobe = 1
let k = first
while k le last
  meas tran tprev when v(clk312)=$&vh rise=$&k
  meas tran tstrobe when v(xdem.ld)=$&vh rise=1 td=$&tprev
  let twindow = tstrobe - period
  meas tran tck when v(xdem.ck)=$&vh rise=1 td=$&twindow
  let setup = tstrobe - tck - tcqmax
  let hold = tck + period + tcqmin - tstrobe
  if setup lt strobe
    let strobe = setup
  end
  if hold lt strobe
    let strobe = hold
  end
  let k = k + 1
end

* CONVERTED CLOCK DUTY CYCLE
meas tran tclkrise when v(clk)=$&vh rise=20
meas tran tclkfall when v(clk)=$&vh fall=1 td=$&tclkrise

meas tran ivdd avg i(vvdd) from=20n to=80n
let cmos_errors = errors
let cmos_bits = compared
let tspc_margin_ps = margin * 1e12
let tq_min_ps = tqmin * 1e12
let tq_max_ps = tqmax * 1e12
let vdd_power_uw = -ivdd * vddval * 1e6
let strobe_margin_ps = strobe * 1e12
let clock_duty_pct = (tclkfall - tclkrise) / period * 100
print cmos_errors cmos_bits tspc_margin_ps strobe_margin_ps tq_min_ps tq_max_ps clock_duty_pct vdd_power_uw
.endc
.end
