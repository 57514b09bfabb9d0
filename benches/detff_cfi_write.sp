* ebhv_detff_cfi_1 write ratio: new data overwrites the loop on both CLK edges, with and without 2 fF on x, a1, a2
* Flip-flops store 0101 and 1010 on alternate edges: xw0 and xw1 as extracted, xw2 and xw3 with 2 fF added to
* x, a1 and a2, xw4 and xw5 with 2 fF added to fb, whose charge is what disturbs the written node.
* At every edge after the first, the node that the closing TG leaves (a1 at a rising edge, a2 at a falling one)
* is joined to fb, which still holds the old value. Its peak excursion must stay short of the threshold of the
* inverter it drives. xv1 and xv2 give those thresholds from a slow ramp up and down forced on a1
* and a2, whose two crossings are averaged to cancel the inverters' lag.
.param vdd={vdd} half=10n ramp=0.5n
VDD vdd 0 {vdd}
VSS vss 0 0

* CLOCK AND DATA
VCLK clk 0 pulse(0 {vdd} {half} {ramp} {ramp} {half - ramp} {2 * half})
VD0 d0 0 pulse(0 {vdd} {1.5 * half} {ramp} {ramp} {half - ramp} {2 * half})
VD1 d1 0 pulse({vdd} 0 {1.5 * half} {ramp} {ramp} {half - ramp} {2 * half})
Xw0 clk d0 q0 vdd vss ebhv_detff_cfi_1
Xw1 clk d1 q1 vdd vss ebhv_detff_cfi_1
Xw2 clk d0 q2 vdd vss ebhv_detff_cfi_1
Xw3 clk d1 q3 vdd vss ebhv_detff_cfi_1
Xw4 clk d0 q4 vdd vss ebhv_detff_cfi_1
Xw5 clk d1 q5 vdd vss ebhv_detff_cfi_1
C0 q0 0 5f
C1 q1 0 5f
C2 q2 0 5f
C3 q3 0 5f
C4 q4 0 5f
C5 q5 0 5f
Cx2 xw2.x 0 2f
Ca12 xw2.a1 0 2f
Ca22 xw2.a2 0 2f
Cx3 xw3.x 0 2f
Ca13 xw3.a1 0 2f
Ca23 xw3.a2 0 2f
Cfb4 xw4.fb 0 2f
Cfb5 xw5.fb 0 2f

* THRESHOLDS OF I1 AND I2
VCH vdd_clk 0 {vdd}
Xv1 vdd_clk vss qv1 vdd vss ebhv_detff_cfi_1
Xv2 vss vss qv2 vdd vss ebhv_detff_cfi_1
Va1 xv1.a1 0 pwl(0 0 {5 * half} {vdd} {2 * 5 * half} 0)
Va2 xv2.a2 0 pwl(0 0 {5 * half} {vdd} {2 * 5 * half} 0)

* STARTING STATE
* Q = 0 in every flip-flop, held by .ic while the operating point is solved, so that it does not have to pick
* a side of the loop.
.ic v(xw0.x)={vdd} v(xw0.fb)=0 v(xw0.a2)=0 v(xw0.b2)={vdd} v(xw0.a1)=0 v(xw0.b1)={vdd}
.ic v(xw1.x)={vdd} v(xw1.fb)=0 v(xw1.a2)=0 v(xw1.b2)={vdd} v(xw1.a1)={vdd} v(xw1.b1)=0
.ic v(xw2.x)={vdd} v(xw2.fb)=0 v(xw2.a2)=0 v(xw2.b2)={vdd} v(xw2.a1)=0 v(xw2.b1)={vdd}
.ic v(xw3.x)={vdd} v(xw3.fb)=0 v(xw3.a2)=0 v(xw3.b2)={vdd} v(xw3.a1)={vdd} v(xw3.b1)=0
.ic v(xw4.x)={vdd} v(xw4.fb)=0 v(xw4.a2)=0 v(xw4.b2)={vdd} v(xw4.a1)=0 v(xw4.b1)={vdd}
.ic v(xw5.x)={vdd} v(xw5.fb)=0 v(xw5.a2)=0 v(xw5.b2)={vdd} v(xw5.a1)={vdd} v(xw5.b1)=0
.ic v(xv1.x)={vdd} v(xv1.fb)=0 v(xv1.a2)=0 v(xv1.b2)={vdd} v(xv1.a1)=0 v(xv1.b1)={vdd}
.ic v(xv2.x)={vdd} v(xv2.fb)=0 v(xv2.a2)=0 v(xv2.b2)={vdd} v(xv2.a1)=0 v(xv2.b1)={vdd}

.options method=gear reltol=1e-4
.control
tran 10p 100n 0 10p
meas tran vdd_level find v(vdd) at=1n
meas tran vm_i1_up find v(xv1.a1) when v(xv1.b1)=v(xv1.a1) cross=1
meas tran vm_i1_down find v(xv1.a1) when v(xv1.b1)=v(xv1.a1) cross=2
let vm_i1 = (vm_i1_up + vm_i1_down) / 2
meas tran vm_i2_up find v(xv2.a2) when v(xv2.b2)=v(xv2.a2) cross=1
meas tran vm_i2_down find v(xv2.a2) when v(xv2.b2)=v(xv2.a2) cross=2
let vm_i2 = (vm_i2_up + vm_i2_down) / 2
* node names are put together from variables, because ngspice reads a dot as part of a variable's name
set a1 = ".a1"
set a2 = ".a2"
let half = 10e-9
let margin = vdd_level
let margin_fb = vdd_level
let q_miss = 0
let k = 1
while k < 9
  let edge = (k + 1) * half
  let start = edge
  let stop = edge + half - 0.5e-9
  let odd = k - 2 * floor(k / 2)
  if odd = 1
    let vm = vm_i2
  else
    let vm = vm_i1
  end
  foreach dut 0 1 2 3 4 5
    let first = $dut - 2 * floor($dut / 2)
    let stored = first + odd - 2 * first * odd
    if odd = 1
      if stored = 1
        meas tran peak min v(xw$dut$a2) from=$&start to=$&stop
      else
        meas tran peak max v(xw$dut$a2) from=$&start to=$&stop
      end
    else
      if stored = 1
        meas tran peak min v(xw$dut$a1) from=$&start to=$&stop
      else
        meas tran peak max v(xw$dut$a1) from=$&start to=$&stop
      end
    end
    if stored = 1
      let here = peak - vm
    else
      let here = vm - peak
    end
    if $dut > 3
      if here < margin_fb
        let margin_fb = here
      end
    else
      if here < margin
        let margin = here
      end
    end
    meas tran qend find v(q$dut) at=$&stop
    let miss = abs(qend - stored * vdd_level)
    if miss > q_miss
      let q_miss = miss
    end
  end
  let k = k + 1
end
echo "cfi_margin_v = $&margin"
echo "cfi_q_miss_v = $&q_miss"
echo "cfi_margin_fb_v = $&margin_fb"
.endc
.end
