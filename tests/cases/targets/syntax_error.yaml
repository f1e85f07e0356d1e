name: syntax_error
kit: sky130A
band_hz: 1.0e6
window:
  min_hz: [40.0e6
  max_hz: 100.0e6
input:
  full_scale_v: 1.0
  common_mode_v: 1.65
supplies:
  analog_v: 3.3
  digital_v: 1.8
budget_a: 2.0e-3
