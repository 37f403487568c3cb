* SUPPLY AND TEMPERATURE STATE
* The header sets the corner's own .temp and vdd first. ngspice keeps the later lines below, and
* drift.py checks every analysis in the run's log for the state's values.
.include @HEADER@
.temp @TEMP@
.param vdd=@VDD@
