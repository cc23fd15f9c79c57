write margin: critical word-line pulse width of the far cell against the default code's pulse
.param vdd=1.8
.csparam supply={vdd}
.include ../spice/write_deck.spice

* stored state and written word
.param x0=0 y0=1 data=1 care=1

vdd VDD 0 {vdd}
vss VSS 0 0

* bench sources through kit buffers
* Each PWL keeps a fixed number of points so that alter can move its edges, and an
* edge parked at 100 ns never happens. WEN is up and the precharge off from the start.
vpre pre_src 0 pwl(0 {vdd} 100n {vdd} 100.03n 0 101n 0 101.03n {vdd})
vwen wen_src 0 pwl(0 {vdd} 100n {vdd} 100.03n 0)
vtrig trig_src 0 pwl(0 0 20p 0 50p {vdd} 100n {vdd} 100.03n 0 101n 0 101.03n {vdd})
vsel sel_src 0 pwl(0 {vdd} 100n {vdd} 100.03n 0 101n 0 101.03n {vdd})
vdata data_src 0 {data*vdd}
vcare care_src 0 {care*vdd}
vsae sae_src 0 pwl(0 0 100n 0 100.03n {vdd})
vc3 c3_src 0 {vdd}
vc2 c2_src 0 pwl(0 0 100n 0 100.03n 0)
vc1 c1_src 0 {vdd}
vc0 c0_src 0 pwl(0 0 100n 0 100.03n 0)
xbpre pre_src VSS VSS VDD VDD blpre_b sky130_fd_sc_hd__buf_2
xbwen wen_src VSS VSS VDD VDD wen sky130_fd_sc_hd__buf_2
xbtrig trig_src VSS VSS VDD VDD trig sky130_fd_sc_hd__buf_2
xbsel sel_src VSS VSS VDD VDD sel sky130_fd_sc_hd__buf_2
xbdata data_src VSS VSS VDD VDD data sky130_fd_sc_hd__buf_2
xbcare care_src VSS VSS VDD VDD care sky130_fd_sc_hd__buf_2
xbsae sae_src VSS VSS VDD VDD sae sky130_fd_sc_hd__buf_2
xbc3 c3_src VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
xbc2 c2_src VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
xbc1 c1_src VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
xbc0 c0_src VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2

* reference current
iref VSS iref 10u
rref iref VSS 10Meg
cref iref VSS 2p

xdeck trig code3 code2 code1 code0 iref sel data care wen blpre_b sae wl blx blxb bly blyb rx ry VDD VSS
+ write_deck

.ic v(xdeck.xcell.x)={x0*vdd} v(xdeck.xcell.xb)={(1-x0)*vdd}
.ic v(xdeck.xcell.y)={y0*vdd} v(xdeck.xcell.yb)={(1-y0)*vdd}

.control
set num_threads=1
save wl rx ry xdeck.xcell.x xdeck.xcell.xb xdeck.xcell.y xdeck.xcell.yb
let half = supply / 2
let vhigh = supply

* Every vector is made here, in the const plot, because each trial's plot is destroyed.
let code10 = 0
let rise = 0
let fall = 0
let widest = 0
let default_ps = 0
* SEL fall to word-line fall
let lag = 0
let start = 0
let t1 = 0
let t2 = 0
let tstop = 0
let measured = 0
let last = 0
let peak = 0
let dx = 0
let dy = 0
let written = 0
let width = 0
let stride = 0
let open = 0
let low = 0
let high = 0
let pass_ps = 0
let fail_ps = 0
let pass_at = 0
let fail_at = 0
let pass_off = 0
let fail_off = 0
let step = 0
let tcrit = 0
let resolution = 0
let ratio = 0
let t_off = 0
let t_off2 = 0
let t_idle = 0
let t_idle2 = 0
let t_sel = 0
let t_sel2 = 0
let t_read = 0
let t_read0 = 0
let t_read2 = 0
let t_sense = 0
let t_sense2 = 0
let read_lag = 0
let read_width = 0
let read_new = 0
let expect_new = 0
let read_old = 0
let rx_one = 0
let ry_one = 0
let readbacks = 0
let settled_late = 0
let readback_errors = 0

* default code 10, writing 1 over 0
tran 10p 2.5n
meas tran code10 trig v(wl) val=$&half rise=1 targ v(wl) val=$&half fall=1
meas tran rise when v(wl)=$&half rise=1
let default_ps = code10 * 1e12
let read_lag = rise + code10 - 50p
destroy all

* widest trial, code 15
* A trial ends its code-15 pulse early with SEL, which reaches the same NAND as PULSE
* through an equal pfet, so the falling edge is that of a real pulse.
alter @vc2[pwl] = [ 0 $&vhigh 100n $&vhigh 100.03n $&vhigh ]
alter @vc0[pwl] = [ 0 $&vhigh 100n $&vhigh 100.03n $&vhigh ]
tran 10p 3n
meas tran rise when v(wl)=$&half rise=1
meas tran fall when v(wl)=$&half fall=1
let widest = fall - rise - 50p
destroy all

* first guess by corner
* At 1.98 V the word line's delay tells ff_hot (1.17 ns) from fs_hot (1.25 ns), whose
* cell needs about 60 ps more.
if supply lt 1.7
  let start = 136p
  let lag = 308p
else
  if supply lt 1.9
    let start = 116p
    let lag = 226p
  else
    if rise lt 1.21n
      let start = 97p
      let lag = 178p
    else
      let start = 158p
      let lag = 207p
    end
  end
end

* bracket search, then bisection to 2 ps or 20 trials
* WEN falls and the precharge starts 150 ps after the word line, as in the read-back.
* A trial is judged on the cell 600 ps after the word line falls. The first trial
* of each write measures the lag from SEL to the word line.
foreach write 1 0
  if $write = 0
    alterparam x0=1
    alterparam y0=0
    alterparam data=0
    reset
    alter @vc2[pwl] = [ 0 $&vhigh 100n $&vhigh 100.03n $&vhigh ]
    alter @vc0[pwl] = [ 0 $&vhigh 100n $&vhigh 100.03n $&vhigh ]
    if high gt 0
      let start = high
    end
  end
  let width = start
  let stride = 4p
  let low = -1
  let high = -1
  let pass_ps = -1
  let fail_ps = -1
  let pass_at = -1
  let fail_at = -1
  let step = 0
  let open = 1
  while open
    let t1 = rise + width - lag
    let t2 = t1 + 30p
    let t_off = t1 + lag + 150p
    let t_off2 = t_off + 30p
    alter @vsel[pwl] = [ 0 $&vhigh $&t1 $&vhigh $&t2 0 100n 0 100.03n 0 ]
    alter @vwen[pwl] = [ 0 $&vhigh $&t_off $&vhigh $&t_off2 0 ]
    alter @vpre[pwl] = [ 0 $&vhigh $&t_off $&vhigh $&t_off2 0 101n 0 101.03n $&vhigh ]
    let tstop = t2 + 600p
    tran 10p $&tstop
    let measured = 0
    let peak = vecmax(v(wl))
    if peak gt half
      meas tran measured trig v(wl) val=$&half rise=1 targ v(wl) val=$&half fall=1
    end
    if (step = 0) * (measured gt 0)
      let lag = rise + measured - t1
      let width = measured
    end
    let last = length(time) - 1
    let dx = v(xdeck.xcell.x)[last] - v(xdeck.xcell.xb)[last]
    let dy = v(xdeck.xcell.y)[last] - v(xdeck.xcell.yb)[last]

    * A width within a picosecond of the critical one can leave a half near balance, so
    * such a trial runs 2.5 ns longer to agree with the read-back.
    if (abs(dx) lt half) + (abs(dy) lt half)
      destroy all
      let tstop = t2 + 3.1n
      tran 10p $&tstop
      let last = length(time) - 1
      let dx = v(xdeck.xcell.x)[last] - v(xdeck.xcell.xb)[last]
      let dy = v(xdeck.xcell.y)[last] - v(xdeck.xcell.yb)[last]
      let settled_late = settled_late + 1
    end
    if $write = 1
      let written = (dx gt 0) * (dy lt 0)
    else
      let written = (dx lt 0) * (dy gt 0)
    end
    if written
      let high = width
      let pass_ps = measured * 1e12
      let pass_at = t1
      let pass_off = t_off
    else
      let low = width
      let fail_ps = measured * 1e12
      let fail_at = t1
      let fail_off = t_off
    end
    if high lt 0
      let width = width + stride
      if width gt widest
        let width = widest
      end
      let stride = 2 * stride
    else
      if low lt 0
        let width = width - stride
        let stride = 2 * stride
        if width le 0
          let low = 0
          let width = high / 2
        end
      else
        let width = (low + high) / 2
      end
    end
    destroy all
    let step = step + 1
    if step ge 20
      let open = 0
    end
    if (low ge 0) * (high ge 0) * (pass_ps - fail_ps le 2)
      let open = 0
    end
  end

  * read-back of the bracket at code 10
  * The column precharges while the code-15 PULSE runs out under a low SEL.
  foreach side 1 0
    if $side = 1
      let t1 = pass_at
      let t_off = pass_off
      let expect_new = 1
    else
      let t1 = fail_at
      let t_off = fail_off
      let expect_new = 0
    end
    if (t1 gt 0) * ($side + (fail_ps gt 0))
      let t2 = t1 + 30p
      let t_off2 = t_off + 30p
      let t_idle = fall + 100p
      let t_idle2 = t_idle + 30p
      let t_sel = t_idle + 150p
      let t_sel2 = t_sel + 30p
      let t_read = t_idle + 1n
      let t_read0 = t_read - 30p
      let t_read2 = t_read + 30p
      let t_sense = t_read + read_lag + 150p
      let t_sense2 = t_sense + 30p
      let tstop = t_sense + 700p
      alter @vsel[pwl] = [ 0 $&vhigh $&t1 $&vhigh $&t2 0 $&t_sel 0 $&t_sel2 $&vhigh ]
      alter @vwen[pwl] = [ 0 $&vhigh $&t_off $&vhigh $&t_off2 0 ]
      alter @vpre[pwl] = [ 0 $&vhigh $&t_off $&vhigh $&t_off2 0 $&t_read0 0 $&t_read $&vhigh ]
      alter @vtrig[pwl] = [ 0 0 20p 0 50p $&vhigh $&t_idle $&vhigh $&t_idle2 0 $&t_read 0 $&t_read2 $&vhigh ]
      alter @vc2[pwl] = [ 0 $&vhigh $&t_idle $&vhigh $&t_idle2 0 ]
      alter @vc0[pwl] = [ 0 $&vhigh $&t_idle $&vhigh $&t_idle2 0 ]
      alter @vsae[pwl] = [ 0 0 $&t_sense 0 $&t_sense2 $&vhigh ]
      tran 10p $&tstop
      let read_width = 0
      meas tran read_width trig v(wl) val=$&half td=$&t_idle rise=1 targ v(wl) val=$&half td=$&t_idle fall=1
      let last = length(time) - 1
      let rx_one = v(rx)[last] gt half
      let ry_one = v(ry)[last] gt half
      if $write = 1
        let read_new = rx_one * (ry_one = 0)
        let read_old = (rx_one = 0) + ry_one
      else
        let read_new = (rx_one = 0) * ry_one
        let read_old = rx_one + (ry_one = 0)
      end

      * The passing width must read new in both halves and the failing width old in one.
      * A read without code 10's pulse counts as an error too.
      let readbacks = readbacks + 1
      if abs(read_width * 1e12 - default_ps) gt 0.1 * default_ps
        let readback_errors = readback_errors + 1
      else
        if expect_new
          let readback_errors = readback_errors + (read_new = 0)
        else
          let readback_errors = readback_errors + (read_old = 0)
        end
      end
      destroy all
      alter @vtrig[pwl] = [ 0 0 20p 0 50p $&vhigh 100n $&vhigh 100.03n 0 101n 0 101.03n $&vhigh ]
      alter @vc2[pwl] = [ 0 $&vhigh 100n $&vhigh 100.03n $&vhigh ]
      alter @vc0[pwl] = [ 0 $&vhigh 100n $&vhigh 100.03n $&vhigh ]
      alter @vsae[pwl] = [ 0 0 100n 0 100.03n $&vhigh ]
    end
  end

  * no pass, widest fail as lower bound
  if pass_ps lt 0
    let pass_ps = fail_ps
  end
  if $write = 1
    echo "tcrit_write_one_ps = $&pass_ps"
  else
    echo "tcrit_write_zero_ps = $&pass_ps"
  end
  if pass_ps gt tcrit
    let tcrit = pass_ps
    let resolution = pass_ps - fail_ps
  end
end

let ratio = default_ps / tcrit
echo "default_ps = $&default_ps"
echo "tcrit_ps = $&tcrit"
echo "tcrit_resolution_ps = $&resolution"
echo "readbacks = $&readbacks"
echo "settled_late = $&settled_late"
echo "readback_errors = $&readback_errors"
echo "pulse_ratio = $&ratio"
.endc
.end
