* comparator trim search and offset
* ------------------------------------------------------------------------------
* trim.sp   trim search and comparator offset
* ------------------------------------------------------------------------------
* element of trim_bus.sp
.param element = 0
.param fine = 0
.include benches/include/trim_search.sp
.end
