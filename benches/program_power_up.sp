ZINAP example program after power-up, reset 2 us after the supply ramp
* ------------------------------------------------------------------------------
* program_power_up.sp   example program, controller idle after the ramp
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* The controller's outputs stay low for 2 us after the supply ramp, so every
* fine gate follows vdd up before the reset starts.
.param tidle = 2u

* cycle 0 clear, 1 A<-IN, 2 M<-A, 3 B<-M(1/2+1/4), 4 D<-A, 5 C<-B+D, 6 read C
.param fclk = 5
.param iin_set = {iin_ua}
.include benches/include/program_cycles.sp
.end
