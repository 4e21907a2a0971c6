# pfd_dz: a subcircuit parameter named ln broke the kit's model expressions

**Seen.** The first run of bench pfd_dz stopped with "Undefined parameter [l]" and "Cannot compute
substitute" on the kit's sg13_lv_nmos model lines.

**Cause.** The inverter subcircuit passed its channel length as a parameter named ln, which is
ngspice's natural-log function; l={ln} could not be evaluated, and the model's expressions in l
then failed.

**Fix.** The parameter is named lch. Avoid function names (ln, log, exp, sqrt, ...) as parameter
names.
