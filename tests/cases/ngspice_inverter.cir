* XSPICE digital inverter
* ==============================================================================
* ngspice_inverter.cir  XSPICE inverter between bridges
* ==============================================================================

v1    in      0       pwl(0 0 1u 0 1.01u 1.8)
aadc  [in]    [din]   adc_in
ainv  din     dout    inverter
adac  [dout]  [out]   dac_out

.model adc_in    adc_bridge(in_low=0.6 in_high=1.2)
.model inverter  d_inverter(rise_delay=1n fall_delay=1n)
.model dac_out   dac_bridge(out_low=0 out_high=1.8)
.end
