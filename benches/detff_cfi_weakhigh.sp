* ebhv_detff_cfi_1 degraded highs: x, a1 and a2 20 ns after a write, against the thresholds of the inverters they drive
* x is reached only through the NMOS pass devices P1 and P3, a1 and a2 through the NMOS feedback devices P2 and
* P4 once the closing TG has left them. The library cell's keepers pull those nodes to VDD within a few ns, so
* the degraded highs and the thresholds are measured on ebhv_detff_cfi_bare_1, the same drawing without
* keepers, and the restored outputs (fb, Q, b1, b2) on the library cell. Two copies of each store 0101 and 1010
* on alternate edges, so each node is seen high after each kind of edge. xv1, xv2 and xv3 give the thresholds
* of I1, I2, I3 and I4 from a slow ramp up and down, whose two crossings are averaged to cancel the inverters'
* lag.
.param vdd={vdd} half=40n ramp=0.5n
VDD vdd 0 {vdd}
VSS vss 0 0

* CLOCK AND DATA
VCLK clk 0 pulse(0 {vdd} {half} {ramp} {ramp} {half - ramp} {2 * half})
VD0 d0 0 pulse(0 {vdd} {1.5 * half} {ramp} {ramp} {half - ramp} {2 * half})
VD1 d1 0 pulse({vdd} 0 {1.5 * half} {ramp} {ramp} {half - ramp} {2 * half})
Xw0 clk d0 q0 vdd vss ebhv_detff_cfi_bare_1
Xw1 clk d1 q1 vdd vss ebhv_detff_cfi_bare_1
C0 q0 0 5f
C1 q1 0 5f
Xr0 clk d0 r0 vdd vss ebhv_detff_cfi_1
Xr1 clk d1 r1 vdd vss ebhv_detff_cfi_1
Cr0 r0 0 5f
Cr1 r1 0 5f

* THRESHOLDS OF I1, I2, I3 AND I4
VCH vdd_clk 0 {vdd}
Xv1 vdd_clk vss qv1 vdd vss ebhv_detff_cfi_bare_1
Xv2 vss vss qv2 vdd vss ebhv_detff_cfi_bare_1
Xv3 vdd_clk vss qv3 vdd vss ebhv_detff_cfi_bare_1
Va1 xv1.a1 0 pwl(0 0 {2.5 * half} {vdd} {2 * 2.5 * half} 0)
Va2 xv2.a2 0 pwl(0 0 {2.5 * half} {vdd} {2 * 2.5 * half} 0)
Vx3 xv3.x 0 pwl(0 0 {2.5 * half} {vdd} {2 * 2.5 * half} 0)

* STARTING STATE
* Q = 0 in every flip-flop, held by .ic while the operating point is solved, so that it does not have to pick
* a side of the loop.
.ic v(xw0.x)={vdd} v(xw0.fb)=0 v(xw0.a2)=0 v(xw0.b2)={vdd} v(xw0.a1)=0 v(xw0.b1)={vdd}
.ic v(xw1.x)={vdd} v(xw1.fb)=0 v(xw1.a2)=0 v(xw1.b2)={vdd} v(xw1.a1)={vdd} v(xw1.b1)=0
.ic v(xr0.x)={vdd} v(xr0.fb)=0 v(xr0.a2)=0 v(xr0.b2)={vdd} v(xr0.a1)=0 v(xr0.b1)={vdd}
.ic v(xr1.x)={vdd} v(xr1.fb)=0 v(xr1.a2)=0 v(xr1.b2)={vdd} v(xr1.a1)={vdd} v(xr1.b1)=0
.ic v(xv1.x)={vdd} v(xv1.fb)=0 v(xv1.a2)=0 v(xv1.b2)={vdd} v(xv1.a1)=0 v(xv1.b1)={vdd}
.ic v(xv2.x)={vdd} v(xv2.fb)=0 v(xv2.a2)=0 v(xv2.b2)={vdd} v(xv2.a1)=0 v(xv2.b1)={vdd}

.options method=gear reltol=1e-4
.control
tran 50p 200n 0 50p
meas tran vdd_level find v(vdd) at=1n
meas tran vm_i1_up find v(xv1.a1) when v(xv1.b1)=v(xv1.a1) cross=1
meas tran vm_i1_down find v(xv1.a1) when v(xv1.b1)=v(xv1.a1) cross=2
let vm_i1 = (vm_i1_up + vm_i1_down) / 2
meas tran vm_i2_up find v(xv2.a2) when v(xv2.b2)=v(xv2.a2) cross=1
meas tran vm_i2_down find v(xv2.a2) when v(xv2.b2)=v(xv2.a2) cross=2
let vm_i2 = (vm_i2_up + vm_i2_down) / 2
meas tran vm_i3_up find v(xv3.x) when v(xv3.fb)=v(xv3.x) cross=1
meas tran vm_i3_down find v(xv3.x) when v(xv3.fb)=v(xv3.x) cross=2
let vm_i3 = (vm_i3_up + vm_i3_down) / 2
meas tran vm_i4_up find v(xv3.x) when v(qv3)=v(xv3.x) cross=1
meas tran vm_i4_down find v(xv3.x) when v(qv3)=v(xv3.x) cross=2
let vm_i4 = (vm_i4_up + vm_i4_down) / 2
let vm_x = vm_i3
if vm_i4 > vm_x
  let vm_x = vm_i4
end
* node names are put together from variables, because ngspice reads a dot as part of a variable's name
set a1 = ".a1"
set a2 = ".a2"
set b1 = ".b1"
set b2 = ".b2"
set x = ".x"
set fb = ".fb"
let half = 40e-9
let margin = vdd_level
let restored = 0
let k = 1
while k < 4
  let at = (k + 1) * half + 20e-9
  let odd = k - 2 * floor(k / 2)
  foreach dut 0 1
    let first = $dut
    let stored = first + odd - 2 * first * odd
    if stored = 0
      meas tran high find v(xw$dut$x) at=$&at
      meas tran low_fb find v(xr$dut$fb) at=$&at
      meas tran low_q find v(r$dut) at=$&at
      let here = high - vm_x
      let worst = max(abs(low_fb), abs(low_q))
    else
      if odd = 1
        meas tran high find v(xw$dut$a2) at=$&at
        meas tran low_b find v(xr$dut$b2) at=$&at
        let here = high - vm_i2
      else
        meas tran high find v(xw$dut$a1) at=$&at
        meas tran low_b find v(xr$dut$b1) at=$&at
        let here = high - vm_i1
      end
      let worst = abs(low_b)
    end
    if here < margin
      let margin = here
    end
    if worst > restored
      let restored = worst
    end
  end
  let k = k + 1
end
echo "cfi_margin_v = $&margin"
echo "cfi_restored_v = $&restored"
.endc
.end
