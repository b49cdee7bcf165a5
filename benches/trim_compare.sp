* comparator offset on zinap_core against the reduced element
* ------------------------------------------------------------------------------
* trim_compare.sp   trim bench on either element, finer steps
* ------------------------------------------------------------------------------
* core comes from the command line (--at core=0,1), so the run fails without it.
* Every bisection takes two more steps than in the trim bench.
.param element = {core}
.param fine = 1
.include benches/include/trim_search.sp
.end
