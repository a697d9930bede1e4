LINTU kick_high: operating-point loop released with OUTD at VDD
.ic v(xlna.outd)={vdd}
.include kick.inc
