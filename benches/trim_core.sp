* comparator trim search and offset on zinap_core
* ------------------------------------------------------------------------------
* trim_core.sp   trim bench on the whole element
* ------------------------------------------------------------------------------
.param core = 1
.include benches/include/trim_search.sp
.end
