* dcell sizes, swept by the cell testbench
.param dcell_nm=2 dcell_nc=4 dcell_lm=20n dcell_lc=20n
