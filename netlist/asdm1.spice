* asdm1, written by arrhythmic_sizer
.subckt asdm1 vdda vddd vss inp inn pwm pwm_b
xvi vdda vss inp inn sump sumn ibv vi_converter
xg vdda vss sump sumn outp outn ibg gmc_integrator
xc vdda vss outp outn sump sumn drvp drvn ibc vref current_comparator
xb vdda vss ibv ibg ibc vref bias_reference
xl vddd vss drvp drvn pwm pwm_b level_down
.ends asdm1
