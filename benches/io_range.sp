ZINAP example program read out with the ammeter away from vref
* ------------------------------------------------------------------------------
* io_range.sp   example program with the ammeter shifted by meter_mv
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ammeter meter_mv from vref's operating point, input return left there
.param ammeter_shift = {meter_mv * 1e-3}

* cycle 0 clear, 1 A<-IN, 2 M<-A, 3 B<-M(1/2+1/4), 4 D<-A, 5 C<-B+D, 6 read C
.param fclk = {fclk_mhz}
.param iin_set = {iin_ua}
.include benches/include/program_cycles.sp
.end
