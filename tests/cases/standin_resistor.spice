* Stand-in resistor arrays of ideal resistors, for the ratio arithmetic of benches/resistor.sp

.subckt resistor_array_small ap an bp bn vss params: ra=1k rb=1k
RA ap an {ra}
RB bp bn {rb}
.ends resistor_array_small

.subckt resistor_array_typical ap an bp bn vss params: ra=1k rb=1k
RA ap an {ra}
RB bp bn {rb}
.ends resistor_array_typical

.subckt resistor_array_large ap an bp bn cp cn vss params: ra=1k rb=1k rc=1k
RA ap an {ra}
RB bp bn {rb}
RC cp cn {rc}
.ends resistor_array_large

.subckt resistor_array_wide ap an bp bn cp cn vss params: ra=1k rb=1k rc=1k
RA ap an {ra}
RB bp bn {rb}
RC cp cn {rc}
.ends resistor_array_wide

.subckt resistor_array_series ap an bp bn vss params: ra=1k rb=1k
RA ap an {ra}
RB bp bn {rb}
.ends resistor_array_series
