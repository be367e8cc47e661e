* four bias lines that leave their sleep levels at 5 us and settle as first-order steps
vbn_step bn_step 0 pwl(0 0 5u 0 5.001u 0.3)
rbn bn_step VBN_E 1k
cbn VBN_E 0 {tau_bn/1k}

vbcn_step bcn_step 0 pwl(0 0 5u 0 5.001u 0.6)
rbcn bcn_step VBCN_E 1k
cbcn VBCN_E 0 {tau_bcn/1k}

vbcp_step bcp_step 0 pwl(0 1.2 5u 1.2 5.001u 0.5)
rbcp bcp_step VBCP_E 1k
cbcp VBCP_E 0 {tau_bcp/1k}

vbp_step bp_step 0 pwl(0 1.2 5u 1.2 5.001u 0.7)
rbp bp_step VBP_E 1k
cbp VBP_E 0 {tau_bp/1k}
