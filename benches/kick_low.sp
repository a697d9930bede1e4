LINTU kick_low: operating-point loop released with OUTD at VSS
.ic v(xlna.outd)=0
.include kick.inc
