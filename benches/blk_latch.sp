* blk_latch: the latch alone, fed through common gates like the input stage's

.include $ROOT/spice/scitap_latch.sp

Vdda vdda 0 {vdd}
Vlat vdda vdl 0                      $ ammeter: the latch's own vdda current
Vlog vlog 0 {vdd_logic}              $ logic level, read back for the measures

* stand-in common gates (scitap_rgc's x and y paths)
Vg vg 0 {vdd-0.95}                   $ puts the common-gate sources near vdda - 0.5 V
Isx vdda sx PWL(0 10.5u 102n 10.5u 103n 9.5u 202n 9.5u 203n 10.5u 302n 10.5u 303n 9.5u
+ 402n 9.5u 403n 10.5u 502n 10.5u 503n 9.5u 602n 9.5u 603n 10u 702n 10u 703n 10.5u
+ 802n 10.5u 803n 10u 902n 10u 903n 10.5u 1002n 10.5u 1003n 10u 2802n 10u 2803n 10.5u
+ 2902n 10.5u 2903n 9.5u 3002n 9.5u 3003n 10.5u 3102n 10.5u 3103n 10u)
Isy vdda sy 10u
XCGx x vg sx vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCGy y vg sy vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cx x 0 50f                           $ rgc drain and wire to the latch
Cy y 0 50f

* logic inputs through 1 kOhm, 1 ns edges
Vclk clks 0 PULSE(0 {vdd_logic} 0 1n 1n 49n 100n)
Rclk clks clk 1k
Vpd pds 0 PWL(0 {vdd_logic} 20n {vdd_logic} 21n 0 1010n 0 1011n {vdd_logic} 2810n {vdd_logic}
+ 2811n 0 3085n 0 3086n {vdd_logic} 4600n {vdd_logic})
Rpd pds pd 1k

* the latch, dec into ~20 fF of logic input and bridge
Xdut vdl 0 pd clk x y dec scitap_latch
Cdec dec 0 20f

.control
set num_threads=1
save v(clk) v(dec) v(vdda) v(vlog) i(Vlat) v(x) v(y)
tran 0.05n 4600n 0 0.2n
let vh = v(vdda)[0]/2
let lh = v(vlog)[0]/2
* ---- decision delay: each +-1 chip, windowed from 2 ns before its clk fall
* (+1 chips: dec rises; -1 chips: dec falls; every one is a transition)
let tdmax = 0
let nerr = 0
* chip list and sign (1: +1 unit, dec rises; 0: -1 unit, dec falls)


compose ck values 0 1 2 3 4 5 7 9 28 29 30
compose cs values 1 0 1 0 1 0 1 1 1 0 1
let i = 0
while i < 11
  let tf = ck[i]*100e-9 + 50e-9
  let tw = tf - 2e-9
  let ts = tf + 30e-9
  let tdc = 1
  let vds = -1
  if cs[i] > 0.5
    meas tran tdc TRIG v(clk) VAL=$&lh FALL=1 TD=$&tw TARG v(dec) VAL=$&vh RISE=1 TD=$&tw
  else
    meas tran tdc TRIG v(clk) VAL=$&lh FALL=1 TD=$&tw TARG v(dec) VAL=$&vh FALL=1 TD=$&tw
  end
  meas tran vds FIND v(dec) AT=$&ts
  if tdc > tdmax
    let tdmax = tdc
  end
  if cs[i] > 0.5
    if vds < vh
      let nerr = nerr + 1
    end
  else
    if vds > vh
      let nerr = nerr + 1
    end
  end
  let i = i + 1
end
* ---- zero input: chips 6 and 8, 40 ns after clk falls
meas tran vz6 FIND v(dec) AT=690n
meas tran vz8 FIND v(dec) AT=890n
let zr = 1
if vz6 > 0.2*vh
  if vz6 < 1.8*vh
    let zr = 0
  end
end
if vz8 > 0.2*vh
  if vz8 < 1.8*vh
    let zr = 0
  end
end
* ---- supply current while running (chips 0 to 9)
meas tran ilat AVG i(Vlat) FROM=25n TO=1025n
* ---- power-down
meas tran dpd1 MAX v(dec) FROM=1060n TO=2800n
meas tran dpd2 MAX v(dec) FROM=3135n TO=4600n
meas tran iq1 AVG i(Vlat) FROM=2100n TO=2800n
meas tran iq2 AVG i(Vlat) FROM=4100n TO=4600n
let t_dec_ns = tdmax*1e9
let ilatch_ua = ilat*1e6
let dec_pd = dpd1
if dpd2 > dpd1
  let dec_pd = dpd2
end
let iq_latch_na = iq1*1e9
if iq2 > iq1
  let iq_latch_na = iq2*1e9
end
echo "t_dec_ns = $&t_dec_ns"
echo "dec_errors = $&nerr"
echo "zero_resolves = $&zr"
echo "ilatch_ua = $&ilatch_ua"
echo "dec_pd = $&dec_pd"
echo "iq_latch_na = $&iq_latch_na"
.endc
.end
