* comparator trim search and offset
* ------------------------------------------------------------------------------
* trim.sp   trim search and comparator offset
* ------------------------------------------------------------------------------
* reduced element of trim_bus.sp; trim_compare.sp runs the same on zinap_core
.param element = 0
.param fine = 0
.include benches/include/trim_search.sp
.end
