ZINAP example program: C = -0.25 IN
* ------------------------------------------------------------------------------
* program.sp   example program A..C and read-out of C
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle 0 clear, 1 A<-IN, 2 M<-A, 3 B<-M(1/2+1/4), 4 D<-A, 5 C<-B+D, 6 read C
.param fclk = {fclk_mhz}
.param iin_set = {iin_ua}
.include benches/include/program_cycles.sp
.end
