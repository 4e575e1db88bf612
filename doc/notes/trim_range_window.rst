Trim range run too short at the slow corner
===========================================

At ss_cold the code-63 run of the trim_range bench measured nothing: its period reaches
1.4 us, and nine rising edges after 4 us did not fit in a 16 us transient. signoff voided the
run. The code-63 transient is now 20 us long.
