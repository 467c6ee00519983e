gustrel_pkg.sv
gustrel_gearbox.sv
gustrel_prbs7_check.sv
gustrel_cdr.sv
gustrel_regs.sv
gustrel_seq.sv
gustrel_logic.sv
