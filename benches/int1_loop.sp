int1 loop gain: Tian probe at the op-amp inputs, current injection into the CMFB loop
.include ../spice/integrator.spice

* supply, bias and reference current
vdd vdd 0 {vdd}
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
vref vref_source 0 0.5
rref vref_source vref 1k
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref

* consumers of the bias and reference outputs
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oeldn oeldn oeldn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_osink osink osink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oladn oladn oladn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_iret iret iret vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_ieldp ieldp ieldp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_iladp iladp iladp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* input driver, summing node, second integrator's virtual ground and outputs
vdrive drive 0 {vdd/2}
bdrivep drivep 0 v=v(drive)+0.5*v(servo)
bdriven driven 0 v=v(drive)-0.5*v(servo)
rdrivep drivep inp 100
rdriven driven inn 100
* A very slow servo on the differential input holds the outputs centred against the op-amp's
* offset, as the running loop does, so that a mismatch sample keeps the op-amp in its linear
* range. Its loop gain is below 1e-7 from 10 Hz up, so it leaves every AC figure alone. In the
* output-range sweep it holds the differential output at TARGET instead.
vtarget target 0 0
bservo servo 0 i=1n*(v(outp)-v(outn)-v(target))
cservo servo 0 1
rservo servo 0 1t
vsum sum 0 {vdd/2}
vnext next 0 {vdd/2-0.2}
vx2 x2 0 {vdd/2}
vreset reset_source 0 0
rreset reset_source rst 1k

x1 vdd 0 rst inp inn vgp vgn aip ain outp outn x2 x2 cmref ib1 int1_core

* main DAC common-mode sink, 1.5 I_u per side mirrored from ODAC
xdacd odac odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xdacp vgp odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
xdacn vgn odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1

* summing network (the summer cell, its other inputs at VCM) and the second integrator's input resistors, 80 kOhm
xsum sum sum outp outn sum sum sum ysp ysn 0 summer
xr2p1 outp r2p_1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p2 r2p_1 r2p_2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p3 r2p_2 r2p_3 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p4 r2p_3 r2p_4 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p5 r2p_4 r2p_5 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p6 r2p_5 r2p_6 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p7 r2p_6 r2p_7 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p8 r2p_7 next 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n1 outn r2n_1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n2 r2n_1 r2n_2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n3 r2n_2 r2n_3 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n4 r2n_3 r2n_4 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n5 r2n_4 r2n_5 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n6 r2n_5 r2n_6 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n7 r2n_6 r2n_7 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n8 r2n_7 next 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1

* differential probe at the op-amp inputs, common-mode injection inside the op-amp
vprobep aip vgp dc 0 ac 0.5
vproben ain vgn dc 0 ac -0.5
iprobep 0 aip dc 0 ac 0
iproben 0 ain dc 0 ac 0
icms 0 x1.xota.cms dc 0 ac 0
icmc 0 x1.xota.cmc dc 0 ac 0

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op
let out_cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(cmref))
print out_cm_error_mv

* differential loop, Tian's voltage run then current run
ac dec 40 10 2g
let tv = -(v(vgp) - v(vgn))/(v(aip) - v(ain))
let opamp = (v(outp) - v(outn))/(v(aip) - v(ain))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = -0.5
ac dec 40 10 2g
let iy = i(vprobep) - i(vproben)
let ti = iy/(1 - iy)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
let opamp_db = db(ac1.opamp)
meas ac dm_unity_hz when tdm_db=0 fall=last
meas ac dm_unity_phase_deg find tdm_deg when tdm_db=0 fall=last
meas ac dc_gain_db find opamp_db at=100
* the op-amp's gain-bandwidth product at its load, read at 5 MHz on its -20 dB/decade slope
* (its second pole bends the unity crossing lower); it sets the integrator's gain loss
let opamp_mag = abs(ac1.opamp)
meas ac opamp_gain_5mhz find opamp_mag at=5e6
let opamp_gbw_mhz = opamp_gain_5mhz*5
let gbw_mhz = dm_unity_hz/1e6
let pm_deg = 180 + dm_unity_phase_deg
* the phase starts near +90 degrees, so a crossing above 0 degrees means a
* loop that is not minimum phase, which this margin cannot judge
if pm_deg > 180
  echo "differential loop gain is not minimum phase at its crossover"
  let pm_deg = 0
end
print gbw_mhz pm_deg dc_gain_db opamp_gbw_mhz

* common-mode loop of the op-amp: the CMFB pair is nearly unilateral, so the
* product of the two node-to-node transfers is its loop gain
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @icms[acmag] = 1u
ac dec 40 10 2g
let forward = v(x1.xota.cmc)/v(x1.xota.cms)
alter @icms[acmag] = 0
alter @icmc[acmag] = 1u
ac dec 40 10 2g
let tcm = -ac3.forward*v(x1.xota.cms)/v(x1.xota.cmc)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac cm_unity_hz when tcm_db=0 fall=last
meas ac cm_unity_phase_deg find tcm_deg when tcm_db=0 fall=last
let cm_gbw_mhz = cm_unity_hz/1e6
let cm_pm_deg = 180 + cm_unity_phase_deg
if cm_pm_deg > 180
  echo "common-mode loop gain is not minimum phase at its crossover"
  let cm_pm_deg = 0
end
print cm_gbw_mhz cm_pm_deg

* differential output range at this load: the servo walks the output across the supply, and the
* range ends where the op-amp's incremental gain has fallen to half of its value at the centre.
* The tight tolerances keep the microvolts at the op-amp's inputs out of the solver's noise.
option reltol=1e-6 vntol=1e-10 abstol=1e-15

* Every sweep point needs a gmin-stepping solve, so a 0.1 V sweep finds each end of the range and
* 10 mV sweeps read the centre and the two ends; a 10 mV end whose window misses the half-gain
* point is read again from the centre. Run alone, the 401-point sweep cost 42 s at tt.
dc vtarget -2 2 0.1
let coarse_out = v(outp) - v(outn)
let coarse_gain = abs(deriv(coarse_out)/deriv(v(aip) - v(ain)))
let points = length(coarse_out)
let centre = 0
let index = 1
while index lt points
  if abs(coarse_out[index]) lt abs(coarse_out[centre])
    let centre = index
  end
  let index = index + 1
end
let coarse_half = coarse_gain[centre]/2
let upper = centre
let lower = centre
let walking = 1
while walking
  let walking = 0
  if upper lt points - 1
    if coarse_gain[upper + 1] ge coarse_half
      let upper = upper + 1
      let walking = 1
    end
  end
end
let walking = 1
while walking
  let walking = 0
  if lower gt 0
    if coarse_gain[lower - 1] ge coarse_half
      let lower = lower - 1
      let walking = 1
    end
  end
end
if upper eq points - 1 or lower eq 0
  echo "error: the op-amp's gain stays above half at an end of the output sweep"
else
  * each sweep makes a new plot, so what the next one needs is kept in variables
  let centre_target = -2 + 0.1*centre
  let start = centre_target - 0.02
  let stop = centre_target + 0.02
  let upper_end = -2 + 0.1*upper
  let lower_end = -2 + 0.1*lower
  set centre_target = $&centre_target
  set start = $&start
  set stop = $&stop
  set upper_end = $&upper_end
  set lower_end = $&lower_end

  * the centre's gain from the middle of five 10 mV points
  dc vtarget $start $stop 0.01
  let fine_out = v(outp) - v(outn)
  let fine_gain = abs(deriv(fine_out)/deriv(v(aip) - v(ain)))
  let half_gain = fine_gain[2]/2
  set half_gain = $&half_gain

  * Each side's window runs outward from 0.1 V inside its coarse end to 0.2 V beyond it. Its
  * first point is the window's edge, so the walk starts at the second, which must be above half,
  * and stops at the last point above half before the first below it. A window that misses is
  * swept again from the centre to the end of the range.
  set found_upper = 0
  set found_lower = 0
  foreach direction 1 -1
    if $direction > 0
      let end = $upper_end
    else
      let end = $lower_end
    end
    let start = end - 0.1*$direction
    let stop = end + 0.2*$direction
    set start = $&start
    set stop = $&stop
    set found = 0
    foreach attempt 1 2
      if $found = 0
        if $attempt = 2
          let start = $centre_target - 0.01*$direction
          let stop = 2*$direction
          set start = $&start
          set stop = $&stop
        end
        let step = 0.01*$direction
        set step = $&step
        dc vtarget $start $stop $step
        let fine_out = v(outp) - v(outn)
        let fine_gain = abs(deriv(fine_out)/deriv(v(aip) - v(ain)))
        let count = length(fine_out)
        let index = 1
        let walking = 1
        while walking
          let walking = 0
          if index lt count - 2
            if fine_gain[index + 1] ge $half_gain
              let index = index + 1
              let walking = 1
            end
          end
        end
        if fine_gain[1] ge $half_gain
          if index lt count - 2
            let edge = $direction*fine_out[index]
            set found = 1
            if $direction > 0
              set upper_range = $&edge
              set found_upper = 1
            else
              set lower_range = $&edge
              set found_lower = 1
            end
          end
        end
      end
    end
  end
  if $found_upper = 1
    if $found_lower = 1
      let output_range_v = $upper_range
      if $lower_range lt output_range_v
        let output_range_v = $lower_range
      end
      echo "output_range_v = $&output_range_v"
    else
      echo "error: the op-amp's gain stays above half at an end of the output sweep"
    end
  else
    echo "error: the op-amp's gain stays above half at an end of the output sweep"
  end
end
.endc
.end
