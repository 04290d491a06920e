* pump multipliers, in charge_pump tail units: the main pump on vctrl and the
* proportional pump on vbp, which stands in for the filter resistor
.param pump_main_m = 4
.param pump_prop_m = 76
