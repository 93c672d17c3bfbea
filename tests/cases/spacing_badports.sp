* spacing_badports.sp: an instance with a node too few
.include spacing_cells.sp
x1 a b vdd pair
.end
