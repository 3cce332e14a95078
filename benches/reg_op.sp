reg operating point, for the noise run's nodeset
.include case.sp
.options klu rshunt=1e12
.control
op
write reg_op.raw
echo mustel: run complete
.endc
.end
