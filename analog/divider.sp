.subckt divider clk ratio0 ratio1 ratio2 ratio3 restart fb vdd vss

* clock buffer
xiclkb_n clkb clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xiclkb_p clkb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xiclki_n clki clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ drives the clock pins of six flops
xiclki_p clki clkb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
cw_clk clk vss 0.5f
cw_clkb clkb vss 0.5f
cw_clki clki vss 3f

* ratio and restart inputs
xiratio0_n ratio0b ratio0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiratio0_p ratio0b ratio0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiratio1_n ratio1b ratio1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiratio1_p ratio1b ratio1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiratio2_n ratio2b ratio2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiratio2_p ratio2b ratio2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiratio3_n ratio3b ratio3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiratio3_p ratio3b ratio3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xirestart_n restartb restart vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xirestart_p restartb restart vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
cw_ratio0 ratio0 vss 0.5f
cw_ratio1 ratio1 vss 0.5f
cw_ratio2 ratio2 vss 0.5f
cw_ratio3 ratio3 vss 0.5f
cw_ratio0b ratio0b vss 0.5f
cw_ratio1b ratio1b vss 0.5f
cw_ratio2b ratio2b vss 0.5f
cw_ratio3b ratio3b vss 0.5f
cw_restart restart vss 0.5f
cw_restartb restartb vss 0.5f

* count bit 0
xbit0_p1 bit0_m d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit0_p2 bit0_a clki bit0_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit0_n1 bit0_a d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit0_p3 bit0_b clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit0_n2 bit0_b bit0_a bit0_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1  $ wide so that the precharged node falls before the output stage evaluates
xbit0_n3 bit0_x clki vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbit0_p4 bit0_q bit0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit0_n4 bit0_q clki bit0_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit0_n5 bit0_y bit0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq0b_n q0b bit0_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  $ keeps the dynamic flop output lightly loaded
xiq0b_p q0b bit0_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq0_n q0 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq0_p q0 q0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_bit0_a bit0_a vss 0.5f
cw_bit0_b bit0_b vss 0.5f
cw_bit0_m bit0_m vss 0.1f
cw_bit0_x bit0_x vss 0.1f
cw_bit0_y bit0_y vss 0.1f
cw_bit0_q bit0_q vss 0.5f
cw_q0b q0b vss 0.5f
cw_q0 q0 vss 0.5f

* count bit 1
xbit1_p1 bit1_m d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit1_p2 bit1_a clki bit1_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit1_n1 bit1_a d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit1_p3 bit1_b clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit1_n2 bit1_b bit1_a bit1_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbit1_n3 bit1_x clki vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbit1_p4 bit1_q bit1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit1_n4 bit1_q clki bit1_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit1_n5 bit1_y bit1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq1b_n q1b bit1_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiq1b_p q1b bit1_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq1_n q1 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq1_p q1 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_bit1_a bit1_a vss 0.5f
cw_bit1_b bit1_b vss 0.5f
cw_bit1_m bit1_m vss 0.1f
cw_bit1_x bit1_x vss 0.1f
cw_bit1_y bit1_y vss 0.1f
cw_bit1_q bit1_q vss 0.5f
cw_q1b q1b vss 0.5f
cw_q1 q1 vss 0.5f

* count bit 2
xbit2_p1 bit2_m d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_p2 bit2_a clki bit2_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_n1 bit2_a d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit2_p3 bit2_b clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_n2 bit2_b bit2_a bit2_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbit2_n3 bit2_x clki vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbit2_p4 bit2_q bit2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_n4 bit2_q clki bit2_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit2_n5 bit2_y bit2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq2b_n q2b bit2_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiq2b_p q2b bit2_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq2_n q2 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq2_p q2 q2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_bit2_a bit2_a vss 0.5f
cw_bit2_b bit2_b vss 0.5f
cw_bit2_m bit2_m vss 0.1f
cw_bit2_x bit2_x vss 0.1f
cw_bit2_y bit2_y vss 0.1f
cw_bit2_q bit2_q vss 0.5f
cw_q2b q2b vss 0.5f
cw_q2 q2 vss 0.5f

* count bit 3
xbit3_p1 bit3_m d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_p2 bit3_a clki bit3_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_n1 bit3_a d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit3_p3 bit3_b clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_n2 bit3_b bit3_a bit3_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbit3_n3 bit3_x clki vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbit3_p4 bit3_q bit3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_n4 bit3_q clki bit3_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbit3_n5 bit3_y bit3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq3b_n q3b bit3_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiq3b_p q3b bit3_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xiq3_n q3 q3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiq3_p q3 q3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_bit3_a bit3_a vss 0.5f
cw_bit3_b bit3_b vss 0.5f
cw_bit3_m bit3_m vss 0.1f
cw_bit3_x bit3_x vss 0.1f
cw_bit3_y bit3_y vss 0.1f
cw_bit3_q bit3_q vss 0.5f
cw_q3b q3b vss 0.5f
cw_q3 q3 vss 0.5f

* decrement, complemented
xtdec1a_n dec1b q0 q1b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtdec1a_p dec1b q0b q1b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtdec1b_n dec1b q0b q1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtdec1b_p dec1b q0 q1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnany1_n1 nany1_1 q0b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnany1_n2 any1 q1b nany1_1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnany1_p1 any1 q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnany1_p2 any1 q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiany1_n any1b any1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiany1_p any1b any1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtdec2a_n dec2b any1 q2b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtdec2a_p dec2b any1b q2b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtdec2b_n dec2b any1b q2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtdec2b_p dec2b any1 q2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnany2_n1 nany2_1 q0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ three-high stack on the critical path into bit 3
xnany2_n2 nany2_2 q1b nany2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnany2_n3 any2 q2b nany2_2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnany2_p1 any2 q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnany2_p2 any2 q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnany2_p3 any2 q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiany2_n any2b any2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xiany2_p any2b any2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtdec3a_n dec3b any2 q3b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtdec3a_p dec3b any2b q3b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtdec3b_n dec3b any2b q3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtdec3b_p dec3b any2 q3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
cw_nany1_1 nany1_1 vss 0.1f
cw_nany2_1 nany2_1 vss 0.1f
cw_nany2_2 nany2_2 vss 0.1f
cw_dec1b dec1b vss 0.5f
cw_any1 any1 vss 0.5f
cw_any1b any1b vss 0.5f
cw_dec2b dec2b vss 0.5f
cw_any2 any2 vss 0.5f
cw_any2b any2b vss 0.5f
cw_dec3b dec3b vss 0.5f

* load the ratio or count down
xtload0_n d0 load ratio0b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtload0_p d0 loadb ratio0b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtcount0_n d0 loadb q0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtcount0_p d0 load q0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtload1_n d1 load ratio1b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtload1_p d1 loadb ratio1b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtcount1_n d1 loadb dec1b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtcount1_p d1 load dec1b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtload2_n d2 load ratio2b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtload2_p d2 loadb ratio2b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtcount2_n d2 loadb dec2b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtcount2_p d2 load dec2b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtload3_n d3 load ratio3b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtload3_p d3 loadb ratio3b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtcount3_n d3 loadb dec3b vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtcount3_p d3 load dec3b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
cw_d0 d0 vss 0.5f
cw_d1 d1 vss 0.5f
cw_d2 d2 vss 0.5f
cw_d3 d3 vss 0.5f

* load flop, set one cycle ahead at a count of two or by restart
xnis2_n1 nis2_1 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnis2_n2 nis2_2 q1 nis2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnis2_n3 nis2_3 q2b nis2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnis2_n4 is2b q3b nis2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnis2_p1 is2b q3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnis2_p2 is2b q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnis2_p3 is2b q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnis2_p4 is2b q0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnloadd_n1 nloadd_1 restartb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnloadd_n2 load_d is2b nloadd_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnloadd_p1 load_d is2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnloadd_p2 load_d restartb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xloadf_p1 loadf_m load_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xloadf_p2 loadf_a clki loadf_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xloadf_n1 loadf_a load_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadf_p3 loadf_b clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xloadf_n2 loadf_b loadf_a loadf_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xloadf_n3 loadf_x clki vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xloadf_p4 loadf_q loadf_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xloadf_n4 loadf_q clki loadf_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadf_n5 loadf_y loadf_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiload_n load loadf_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiload_p load loadf_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiloadb_n loadb load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiloadb_p loadb load vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
cw_nis2_1 nis2_1 vss 0.1f
cw_nis2_2 nis2_2 vss 0.1f
cw_nis2_3 nis2_3 vss 0.1f
cw_nloadd_1 nloadd_1 vss 0.1f
cw_loadf_a loadf_a vss 0.5f
cw_loadf_b loadf_b vss 0.5f
cw_loadf_m loadf_m vss 0.1f
cw_loadf_x loadf_x vss 0.1f
cw_loadf_y loadf_y vss 0.1f
cw_is2b is2b vss 0.5f
cw_load_d load_d vss 0.5f
cw_loadf_q loadf_q vss 0.5f
cw_load load vss 0.5f
cw_loadb loadb vss 0.5f

* output flop, high at counts of two and one
xnoutd_n1 noutd_1 dec1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoutd_n2 noutd_2 q2b noutd_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoutd_n3 out_d q3b noutd_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoutd_p1 out_d q3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnoutd_p2 out_d q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnoutd_p3 out_d dec1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xoutf_p1 outf_m out_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoutf_p2 outf_a clki outf_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoutf_n1 outf_a out_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xoutf_p3 outf_b clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoutf_n2 outf_b outf_a outf_x vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xoutf_n3 outf_x clki vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xoutf_p4 outf_q outf_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoutf_n4 outf_q clki outf_y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xoutf_n5 outf_y outf_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xifbb_n fbb outf_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xifbb_p fbb outf_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xifb_n fb fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xifb_p fb fbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
cw_noutd_1 noutd_1 vss 0.1f
cw_noutd_2 noutd_2 vss 0.1f
cw_outf_a outf_a vss 0.5f
cw_outf_b outf_b vss 0.5f
cw_outf_m outf_m vss 0.1f
cw_outf_x outf_x vss 0.1f
cw_outf_y outf_y vss 0.1f
cw_out_d out_d vss 0.5f
cw_outf_q outf_q vss 0.5f
cw_fbb fbb vss 0.5f
cw_fb fb vss 2f

.ends divider
