* lpf_biquad1, extracted by Magic
.subckt lpf_biquad1 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss
X12 xopa_tail xap xopa_s1p vss sg13_lv_nmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=0.3u pre_layout=0
X22 xopa_tail xap xopa_s1p vss sg13_lv_nmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=0.3u pre_layout=0
X34 xopa_s1p xap xopa_tail vss sg13_lv_nmos ad=1.088p pd=7.08u as=0.608p ps=3.58u w=3.2u l=0.3u pre_layout=0
X35 xopa_tail xap xopa_s1p vss sg13_lv_nmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=0.3u pre_layout=0
X17 vss vbn xopa_tail vss sg13_lv_nmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=0.5u pre_layout=0
X94 vss vbn xopa_tail vss sg13_lv_nmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.5u pre_layout=0
X81 xan xc1p_tb0 xc1p_x0 xan sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X353 xc1p_x0 xc1p_tb0 xan xan sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X24 xan xc1p_tb1 xc1p_x1 xan sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X131 xc1p_x1 xc1p_tb1 xan xan sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X485 vss vss vss vss sg13_lv_nmos ad=1.088p pd=7.08u as=0.53849n ps=3.8028m w=3.2u l=0.3u pre_layout=0
X553 vss vss vss vss sg13_lv_nmos ad=1.088p pd=7.08u as=0 ps=0 w=3.2u l=0.3u pre_layout=0
X608 xc1p_x0 anp cap_cmim l=6.71u w=6.71u
X821 xan inp vss rppd l=2.9u w=2u b=0
X473 xc1p_x1 xc1p_k1 vss rhigh l=40u w=0.5u
Cw564 xan xap 3.30985e-15
Cw575 xan xc1p_x1 1.33798e-14
Cw579 xan xopa_s1p 1.78955e-15
Cw707 xc1p_x0 xc1p_x1 1.72589e-15
Rfloat0 net_0_5_67 0 1e15
.ends lpf_biquad1
