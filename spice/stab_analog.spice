.subckt stab_analog VDDA VSS IN IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PD FS CMP
Xbias VDDA VSS PD VBP VBN PDA PDAB stab_bias
Xfilter VDDA VSS IN BASE FS PDA PDAB VBP VBN stab_filter
Xthr VDDA VSS IREF TRIM0 TRIM1 TRIM2 TRIM_NEG PDA PDAB VBP VBN T_THR S_THR T_SIG S_SIG stab_thr
Xcore VDDA VSS IN BASE T_THR S_THR T_SIG S_SIG VBP VBN PDA PDAB CMP stab_core

* wire loads: planned route length between blocks times 0.1 fF/um (met2, one neighbour)
Cw_vbp VBP VSS 15f
Cw_vbn VBN VSS 15f
Cw_pda PDA VSS 15f
Cw_pdab PDAB VSS 15f
Cw_in IN VSS 8f
Cw_base BASE VSS 5f
Cw_t_thr T_THR VSS 3f
Cw_s_thr S_THR VSS 3f
Cw_t_sig T_SIG VSS 3f
Cw_s_sig S_SIG VSS 3f
.ends stab_analog
