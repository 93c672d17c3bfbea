* spacing_unknown.sp: an instance of a cell that is not defined
.include spacing_cells.sp
x1 a b vdd 0 nosuchcell
.end
