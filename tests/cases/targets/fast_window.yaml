# frequencies in Hz, voltages in V, currents in A
# window bounds the idle limit-cycle frequency
# full_scale_v is the peak differential input at the tt corner
# budget_a is the analog supply current
name: asdm1
kit: sky130A
band_hz: 1.0e6
window:
  min_hz: 100.0e6
  max_hz: 200.0e6
input:
  full_scale_v: 0.5
  common_mode_v: 1.65
supplies:
  analog_v: 3.3
  digital_v: 1.8
budget_a: 5.0e-4
