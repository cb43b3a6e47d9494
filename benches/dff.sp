dff: retime flip-flop alone, clock-to-output, setup time and output glitches

* clock through a kit buffer whose output stage is as wide as the clock generator's CLKD driver;
* rising source edges at 10 ns + k 50 ns
vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclock clk_source clk_drive 50
xclkbuf clk_drive 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* Data through a kit inverter, whose source is inverted. The first edge sets Q low, edges 2 and 4
* capture a new value, edges 3 and 5 the same value again, and the 5 ns pulses in between must
* not reach Q.
vdata d_source 0 pwl(0 {vdd} 54n {vdd} 54.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 115n 0 115.2n {vdd}
+ 120n {vdd} 120.2n 0 150n 0 150.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 215n {vdd} 215.2n 0
+ 220n 0 220.2n {vdd})
rdata d_source d_drive 50
xdata d_drive 0 0 vdd vdd d sky130_fd_sc_hd__inv_1

xff vdd 0 clk d q dff

* the modulator's load on one T: two DAC switch drivers, the ones counter and the wire
xmain q 0 0 vdd vdd nmain sky130_fd_sc_hd__inv_4
xeld q 0 0 vdd vdd neld sky130_fd_sc_hd__inv_4
xcount q 0 0 vdd vdd ncount sky130_fd_sc_hd__inv_1
cwire q 0 10f

* setup: a second flop sees one data edge ahead of the second clock edge, at a lead that the
* control loop moves
.param lead=2n rising=1
vsetup s_source 0 pulse({rising ? 0 : vdd} {rising ? vdd : 0} {60.1n - lead} 0.2n 0.2n 1u 2u)
rsetup s_source s_drive 50
xsetup_buffer s_drive 0 0 vdd vdd s_buffered sky130_fd_sc_hd__buf_1
xsetup vdd 0 clk s_buffered qs dff
xsetup_main qs 0 0 vdd vdd nsmain sky130_fd_sc_hd__inv_4
xsetup_eld qs 0 0 vdd vdd nseld sky130_fd_sc_hd__inv_4
xsetup_count qs 0 0 vdd vdd nscount sky130_fd_sc_hd__inv_1
csetup_wire qs 0 10f

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
save v(vdd) v(clk) v(d) v(q) v(s_buffered) v(qs)
tran 5p 250n
meas tran vsupply find v(vdd) at=1n
meas tran tclk2 when v(clk)=$&vsupply/2 rise=2
meas tran tq2 when v(q)=$&vsupply/2 rise=1 from=$&tclk2
meas tran tclk4 when v(clk)=$&vsupply/2 rise=4
meas tran tq4 when v(q)=$&vsupply/2 fall=1 from=$&tclk4
meas tran qlow min v(q) from=75n to=155n
meas tran qhigh max v(q) from=175n to=250n

* clock-to-output at the capturing edges; Q must stay at its rail through the held edges and
* the pulses
let tcq_rise_ns = 1e9*(tq2 - tclk2)
let tcq_fall_ns = 1e9*(tq4 - tclk4)
let glitch_mv = 1e3*max(vsupply - qlow, qhigh)
echo "tcq_rise_ns = $&tcq_rise_ns"
echo "tcq_fall_ns = $&tcq_fall_ns"
echo "glitch_mv = $&glitch_mv"

* Setup: bisect the data lead at which clock-to-output grows by 10 %, for each data edge. Q is
* read at that time, so that a late capture fails no measurement. Each tran makes a new plot,
* so the loop's own vectors live in the const plot.
setplot const
let half = tran1.vsupply/2
let setup = vector(2)
let polarity = 0
while polarity < 2
  alterparam rising = $&polarity
  alterparam lead = 2n
  reset
  tran 20p 70n
  meas tran tc when v(clk)=$&half rise=2
  meas tran tqn when v(qs)=$&half cross=1 from=$&tc
  setplot const
  let limit = tran2.tc + 1.1*(tran2.tqn - tran2.tc)
  destroy tran2
  let low = 0
  let high = 2n
  let step = 0
  while step < 12
    let middle = 0.5*(low + high)
    alterparam lead = $&middle
    reset
    tran 20p 70n
    meas tran qread find v(qs) at=$&limit
    setplot const
    let captured = (polarity eq 1 & tran2.qread gt half) | (polarity eq 0 & tran2.qread lt half)
    destroy tran2
    if captured
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  alterparam lead = $&high
  reset
  tran 20p 70n
  meas tran tc when v(clk)=$&half rise=2
  meas tran td when v(s_buffered)=$&half cross=1 from=50n
  setplot const
  let setup[polarity] = tran2.tc - tran2.td
  destroy tran2
  let polarity = polarity + 1
end
let setup_fall_ns = 1e9*setup[0]
let setup_rise_ns = 1e9*setup[1]
echo "setup_fall_ns = $&setup_fall_ns"
echo "setup_rise_ns = $&setup_rise_ns"
.endc
.end
