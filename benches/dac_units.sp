dac_units: each main-DAC unit's current at the first integrator's virtual grounds, steered one at a time
.include ../spice/dac.spice

* bias, reference and the DAC's fast-charge cell as the modulator connects them, RST low
vdd vdd 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 1k
vrst rst 0 0
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn isink ieldp iladp iref
xboost vdd 0 rst ib4 ib3 odac idac isink iret dac_boost
xdac vdd 0 t1 t2 t3 t4 t5 t6 t7 dacp dacn idac iret main_dac

* the other consumers of the bias and reference outputs
xd_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oeldn oeldn oeldn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_osink osink osink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oladn oladn oladn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ieldp ieldp ieldp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_iladp iladp iladp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* virtual grounds held at VCM - 0.2 V through ammeters
bground vg_drive 0 v=v(vcm)-0.2
vmeterp vg_drive dacp 0
vmetern vg_drive dacn 0

* thermometer inputs as DC levels, all low to start
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

* Moving unit k from the N side to the P side changes the differential current by twice the
* unit, whatever the return sources give back, so each unit is read against the all-low code.
.control
op
let high = v(vdd)
set high = $&high
let base = i(vmeterp) - i(vmetern)
set base = $&base
foreach k 1 2 3 4 5 6 7
  alter vt$k dc = $high
  op
  let unit_ua = abs(i(vmeterp) - i(vmetern) - $base)/2*1e6
  echo unit_$k{_ua} = $&unit_ua
  alter vt$k dc = 0
end
.endc
.end
