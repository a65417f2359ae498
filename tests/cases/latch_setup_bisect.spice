* latch_setup_bisect.spice: setup time of lpflow_inputisolatch_1 for a rising D, bisected in ngspice
* A test input written for tests/test_latch_hand.py, which puts the device
* models and the cell's subcircuit after the title line. The deck bisects the
* setup time x (D's 50% crossing to SLEEP_B's falling 50% crossing) from -1 ns
* to +1 ns in 13 halvings, both slews 0.5 ns, judging each run with meas, and
* prints the end that passed.

* x is set through its grid index k because alterparam takes the control
* block's $& values, which print to six digits only
.param k     = 8192
.param x     = {-1n + k*2n/8192}
.param ramp  = 0.83333333n
.param tref  = 1.5n
.option gmin=1e-15 method=gear

* supplies
Vvgnd vgnd 0 0
Vvnb  vnb  0 0
Vvpb  vpb  0 1.8
Vvpwr vpwr 0 1.8

* straight ramps, each centred on its 50% crossing
Vsleep_b sleep_b 0 PWL(0 1.8 {tref - ramp/2} 1.8 {tref + ramp/2} 0)
Vd       d       0 PWL(0 0 {tref - x - ramp/2} 0 {tref - x + ramp/2} 1.8)

* load
Cload q 0 0.5f

* cell
Xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1

.control
set numdgt = 12

* runs 0 and 1 are the bracket's ends (k = 8192 must pass, k = 0 fail)
let kfail = 0
let kpass = 8192
let run   = 0
while run < 15
  if run = 0
    let kmid = 8192
  else
    if run = 1
      let kmid = 0
    else
      let kmid = (kfail + kpass)/2
    end
  end

  * judged window, from SETTLE after the later crossing to STAND after that
  let xmid  = -1e-9 + kmid*2e-9/8192
  let later = 1.5e-9
  if xmid < 0
    let later = 1.5e-9 - xmid
  end
  let first = later + 2e-9
  let last  = first + 0.5e-9
  let stop  = last + 1e-12

  alterparam k = $&kmid
  reset
  tran 1p $&stop 0 1p
  meas tran qmin min v(q) from=$&first to=$&last
  set passed = 0
  if qmin >= 1.62
    set passed = 1
  end
  echo hand-run $&run x= $&xmid qmin= $&qmin passed= $passed
  destroy all

  if run > 1
    if $passed = 1
      let kpass = kmid
    else
      let kfail = kmid
    end
  end
  let run = run + 1
end

let setup_time = -1e-9 + kpass*2e-9/8192
print setup_time
quit
.endc
.end
