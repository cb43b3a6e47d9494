* Main feedback DAC of the first integrator

.subckt main_dac VDD VSS T1 T2 T3 T4 T5 T6 T7 IOUTP IOUTN IREF IRET
xarray VSS IREF U1 U2 U3 U4 U5 U6 U7 dac_array
xswitch VDD VSS T1 T2 T3 T4 T5 T6 T7 U1 U2 U3 U4 U5 U6 U7 IOUTP IOUTN IRET dac_switch

* Estimated wire loads. The unit drains run about 150 um from the array to the
* switches, and the outputs about 250 um to the integrator.
cwire1 U1 VSS 20f
cwire2 U2 VSS 20f
cwire3 U3 VSS 20f
cwire4 U4 VSS 20f
cwire5 U5 VSS 20f
cwire6 U6 VSS 20f
cwire7 U7 VSS 20f
cwirep IOUTP VSS 40f
cwiren IOUTN VSS 40f
.ends main_dac
