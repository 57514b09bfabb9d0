* Held-state power of ebhv_detff_cfi_1: one copy per stored state (CLK, D, Q), 10 ms after a real write
* Copy cCdDqQ holds the state CLK = C, D = D, Q = Q and has its own VDD, VSS, CLK and D sources, so that
* its power is the sum over its own sources. It starts with the opposite of Q in the loop that its starting
* CLK level closes, so the first edge writes the opposite value and the second, to the held CLK level,
* writes Q. D then takes the state's value and CLK stays still for the hold. The time step is free up to
* 100 us inside the hold, and the source breakpoints and the truncation error control shorten it at the
* edges.
.param vdd={vdd} ramp=0.2n edge1=2n data1=7n edge2=12n data2=17n

* CLK STOPPED LOW
Vvdd_c0d0q0 vdd_c0d0q0 0 {vdd}
Vvss_c0d0q0 vss_c0d0q0 0 0
Vclk_c0d0q0 clk_c0d0q0 0 pwl(0 0 {edge1} 0 {edge1 + ramp} {vdd} {edge2} {vdd} {edge2 + ramp} 0)
Vd_c0d0q0 d_c0d0q0 0 pwl(0 {vdd} {data1} {vdd} {data1 + ramp} 0)
Xc0d0q0 clk_c0d0q0 d_c0d0q0 q_c0d0q0 vdd_c0d0q0 vss_c0d0q0 ebhv_detff_cfi_1

Vvdd_c0d0q1 vdd_c0d0q1 0 {vdd}
Vvss_c0d0q1 vss_c0d0q1 0 0
Vclk_c0d0q1 clk_c0d0q1 0 pwl(0 0 {edge1} 0 {edge1 + ramp} {vdd} {edge2} {vdd} {edge2 + ramp} 0)
Vd_c0d0q1 d_c0d0q1 0 pwl(0 0 {data1} 0 {data1 + ramp} {vdd} {data2} {vdd} {data2 + ramp} 0)
Xc0d0q1 clk_c0d0q1 d_c0d0q1 q_c0d0q1 vdd_c0d0q1 vss_c0d0q1 ebhv_detff_cfi_1

Vvdd_c0d1q0 vdd_c0d1q0 0 {vdd}
Vvss_c0d1q0 vss_c0d1q0 0 0
Vclk_c0d1q0 clk_c0d1q0 0 pwl(0 0 {edge1} 0 {edge1 + ramp} {vdd} {edge2} {vdd} {edge2 + ramp} 0)
Vd_c0d1q0 d_c0d1q0 0 pwl(0 {vdd} {data1} {vdd} {data1 + ramp} 0 {data2} 0 {data2 + ramp} {vdd})
Xc0d1q0 clk_c0d1q0 d_c0d1q0 q_c0d1q0 vdd_c0d1q0 vss_c0d1q0 ebhv_detff_cfi_1

Vvdd_c0d1q1 vdd_c0d1q1 0 {vdd}
Vvss_c0d1q1 vss_c0d1q1 0 0
Vclk_c0d1q1 clk_c0d1q1 0 pwl(0 0 {edge1} 0 {edge1 + ramp} {vdd} {edge2} {vdd} {edge2 + ramp} 0)
Vd_c0d1q1 d_c0d1q1 0 pwl(0 0 {data1} 0 {data1 + ramp} {vdd})
Xc0d1q1 clk_c0d1q1 d_c0d1q1 q_c0d1q1 vdd_c0d1q1 vss_c0d1q1 ebhv_detff_cfi_1

* CLK STOPPED HIGH
Vvdd_c1d0q0 vdd_c1d0q0 0 {vdd}
Vvss_c1d0q0 vss_c1d0q0 0 0
Vclk_c1d0q0 clk_c1d0q0 0 pwl(0 {vdd} {edge1} {vdd} {edge1 + ramp} 0 {edge2} 0 {edge2 + ramp} {vdd})
Vd_c1d0q0 d_c1d0q0 0 pwl(0 {vdd} {data1} {vdd} {data1 + ramp} 0)
Xc1d0q0 clk_c1d0q0 d_c1d0q0 q_c1d0q0 vdd_c1d0q0 vss_c1d0q0 ebhv_detff_cfi_1

Vvdd_c1d0q1 vdd_c1d0q1 0 {vdd}
Vvss_c1d0q1 vss_c1d0q1 0 0
Vclk_c1d0q1 clk_c1d0q1 0 pwl(0 {vdd} {edge1} {vdd} {edge1 + ramp} 0 {edge2} 0 {edge2 + ramp} {vdd})
Vd_c1d0q1 d_c1d0q1 0 pwl(0 0 {data1} 0 {data1 + ramp} {vdd} {data2} {vdd} {data2 + ramp} 0)
Xc1d0q1 clk_c1d0q1 d_c1d0q1 q_c1d0q1 vdd_c1d0q1 vss_c1d0q1 ebhv_detff_cfi_1

Vvdd_c1d1q0 vdd_c1d1q0 0 {vdd}
Vvss_c1d1q0 vss_c1d1q0 0 0
Vclk_c1d1q0 clk_c1d1q0 0 pwl(0 {vdd} {edge1} {vdd} {edge1 + ramp} 0 {edge2} 0 {edge2 + ramp} {vdd})
Vd_c1d1q0 d_c1d1q0 0 pwl(0 {vdd} {data1} {vdd} {data1 + ramp} 0 {data2} 0 {data2 + ramp} {vdd})
Xc1d1q0 clk_c1d1q0 d_c1d1q0 q_c1d1q0 vdd_c1d1q0 vss_c1d1q0 ebhv_detff_cfi_1

Vvdd_c1d1q1 vdd_c1d1q1 0 {vdd}
Vvss_c1d1q1 vss_c1d1q1 0 0
Vclk_c1d1q1 clk_c1d1q1 0 pwl(0 {vdd} {edge1} {vdd} {edge1 + ramp} 0 {edge2} 0 {edge2 + ramp} {vdd})
Vd_c1d1q1 d_c1d1q1 0 pwl(0 0 {data1} 0 {data1 + ramp} {vdd})
Xc1d1q1 clk_c1d1q1 d_c1d1q1 q_c1d1q1 vdd_c1d1q1 vss_c1d1q1 ebhv_detff_cfi_1

* STARTING STATE
* The loop closed at t = 0 (a1 to fb with CLK high, a2 to fb with CLK low) holds the opposite of the state's
* Q, so that the operating point does not have to pick a side and the first edge is a write as well.
.ic v(xc0d0q0.a2)={vdd} v(xc0d0q0.b2)=0 v(xc0d0q0.x)=0 v(xc0d0q0.fb)={vdd}
.ic v(xc0d1q0.a2)={vdd} v(xc0d1q0.b2)=0 v(xc0d1q0.x)=0 v(xc0d1q0.fb)={vdd}
.ic v(xc0d0q1.a2)=0 v(xc0d0q1.b2)={vdd} v(xc0d0q1.x)={vdd} v(xc0d0q1.fb)=0
.ic v(xc0d1q1.a2)=0 v(xc0d1q1.b2)={vdd} v(xc0d1q1.x)={vdd} v(xc0d1q1.fb)=0
.ic v(xc1d0q0.a1)={vdd} v(xc1d0q0.b1)=0 v(xc1d0q0.x)=0 v(xc1d0q0.fb)={vdd}
.ic v(xc1d1q0.a1)={vdd} v(xc1d1q0.b1)=0 v(xc1d1q0.x)=0 v(xc1d1q0.fb)={vdd}
.ic v(xc1d0q1.a1)=0 v(xc1d0q1.b1)={vdd} v(xc1d0q1.x)={vdd} v(xc1d0q1.fb)=0
.ic v(xc1d1q1.a1)=0 v(xc1d1q1.b1)={vdd} v(xc1d1q1.x)={vdd} v(xc1d1q1.fb)=0

* Picoamps at 3.3 V are picowatts, so the currents need an abstol and a gmin well below the default pA.
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.control
let hold = 10e-3
let edge2 = 12e-9
let before = edge2 - 1e-9
let ends = edge2 + hold
tran 100u $&ends 0 100u
meas tran vdd_level find v(vdd_c0d0q0) at=1n
let states = vector(8)
let n = 0
foreach clk 0 1
  foreach d 0 1
    foreach q 0 1
      set s = c{$clk}d{$d}q{$q}
      meas tran q_before_$s find v(q_$s) at=$&before
      meas tran q_end_$s find v(q_$s) at=$&ends
      * Read the power at the end of the run only if Q held the opposite value just before the last edge and
      * the stored value at the end. Otherwise the time lies past the run, the measure fails and voids the run.
      let lost = (abs(q_before_$s - (1 - $q) * vdd_level) gt 0.1 * vdd_level) + (abs(q_end_$s - $q * vdd_level) gt 0.1 * vdd_level)
      let at = ends * (1 + lost)
      let power = -(v(vdd_$s) * i(vvdd_$s) + v(vss_$s) * i(vvss_$s) + v(clk_$s) * i(vclk_$s) + v(d_$s) * i(vd_$s))
      meas tran power_$s find power at=$&at
      let nw = power_$s * 1e9
      echo "cfi_state_clk{$clk}_d{$d}_q{$q}_nw = $&nw"
      let states[n] = nw
      let n = n + 1
    end
  end
end
let worst = vecmax(states)
echo "cfi_power_nw = $&worst"
.endc
.end
