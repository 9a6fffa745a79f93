// file list of the logic, in dependency order (paths from the repository's root)
rtl/pll_sync2.sv
rtl/pll_fdiv.sv
rtl/pll_loop.sv
rtl/pll_regs.sv
rtl/pll_ctrl.sv
