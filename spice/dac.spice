* Main feedback DAC of the first integrator

.subckt main_dac VDD VSS T1 T2 T3 T4 T5 T6 T7 IOUTP IOUTN IREF IRET
xarray VSS IREF U1 U2 U3 U4 U5 U6 U7 dac_array
xswitch VDD VSS T1 T2 T3 T4 T5 T6 T7 U1 U2 U3 U4 U5 U6 U7 IOUTP IOUTN IRET dac_switch

* Estimated wire loads of the outputs, about 250 um to the integrator. The unit drains'
* wiring comes with the drawn array's extraction.
cwirep IOUTP VSS 40f
cwiren IOUTN VSS 40f
.ends main_dac
