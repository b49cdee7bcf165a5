* comparator trim search and offset
* ------------------------------------------------------------------------------
* trim.sp   trim search and comparator offset
* ------------------------------------------------------------------------------
* reduced element (trim_bus.sp); benches/trim_core.sp runs the same on zinap_core
.param core = 0
.include benches/include/trim_search.sp
.end
