* Modulator testbench harness: supply ramp, input driver, reference, clock, reset and loads
.include ../spice/dsm.spice

.param vin_fs=0 tone_fs=0 tone_hz=195.3125k
* the input steps from vin_fs to overload_fs of full scale at t_overload and back after
* overload_s, with 2 ns edges; by default long after every run has ended
.param overload_fs=0 t_overload=1 overload_s=1u
* RST falls halfway between two rising clock edges, so every reader agrees on the last edge
* before the release and on the first one after it
.param t_clock=1.75u t_release={t_clock + 275n}
* measured window: settle cycles after the release, then cycles, then two spare ones
.param settle=5 cycles=200
.param t_stop={t_release + (settle + cycles + 2)*50n}

xdut vdd 0 inp inn vcm vref clk rst t1 t2 t3 t4 t5 t6 t7 dsm

* supply ramps from supply_start to vdd in t_ramp, 200 ns, through 0.5 ohm
.param t_ramp=200n supply_start=0
vsupply vdd_source 0 pwl(0 {supply_start} {t_ramp} {vdd})
rsupply vdd_source vdd 0.5

* input driver follows VCM, 100 ohm per side; u = vin_fs + tone_fs sin(2 pi f t), 1 V full scale,
* or overload_fs in its place during the overload
binp inp_drive 0 v=v(vcm) + 0.5*({vin_fs} + {tone_fs}*sin(2*pi*{tone_hz}*time) + ({overload_fs} - {vin_fs})*v(overload))
binn inn_drive 0 v=v(vcm) - 0.5*({vin_fs} + {tone_fs}*sin(2*pi*{tone_hz}*time) + ({overload_fs} - {vin_fs})*v(overload))
voverload overload 0 pwl(0 0 {t_overload} 0 {t_overload + 2n} 1 {t_overload + overload_s} 1 {t_overload + overload_s + 2n} 0)
* a load on the overload node, which KLU needs before a .ic can set it
roverload overload 0 1k
rinp inp_drive inp 100
rinn inn_drive inn 100

* 0.5 V reference through 1 kOhm
vreference vref_source 0 0.5
rreference vref_source vref 1k

* 20 MHz clock with 0.2 ns edges through 50 ohm; rising edges at t_clock + 0.1 ns + k 50 ns
vclock clk_source 0 pulse(0 {vdd} {t_clock} 0.2n 0.2n 24.8n 50n)
rclock clk_source clk 50

* reset held from power-up, released at t_release
vreset rst_source 0 pwl(0 {supply_start} {t_ramp} {vdd} {t_release} {vdd} {t_release + 1n} 0)
rreset rst_source rst 1k

* the ones counter's inputs
xload1 t1 0 0 vdd vdd tl1 sky130_fd_sc_hd__inv_1
xload2 t2 0 0 vdd vdd tl2 sky130_fd_sc_hd__inv_1
xload3 t3 0 0 vdd vdd tl3 sky130_fd_sc_hd__inv_1
xload4 t4 0 0 vdd vdd tl4 sky130_fd_sc_hd__inv_1
xload5 t5 0 0 vdd vdd tl5 sky130_fd_sc_hd__inv_1
xload6 t6 0 0 vdd vdd tl6 sky130_fd_sc_hd__inv_1
xload7 t7 0 0 vdd vdd tl7 sky130_fd_sc_hd__inv_1
