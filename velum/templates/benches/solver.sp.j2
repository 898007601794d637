* The direct Newton step finds a false operating point through the rppd model at ff and 0 C
* (gate near -5e14 V), so the solver starts with gmin stepping instead.
.option noopiter
