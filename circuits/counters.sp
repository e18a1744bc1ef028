.subckt counters vdd vss clk p2 p1 p0 s2 s1 s0 mc fb

* every register is a tspc flip-flop on the rising edge of clk whose first stage is a clocked complex gate
* a load enters the second stage through a branch gated by load, and can only set the register output

* load codes
* the low program bits count in a johnson code, so they load p1 and p1 xor p0
xmcode_invert_n code_b p1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ minimum, the code is static
xmcode_invert_p code_b p1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times the nmos
xmcode_pass_n program_xor code_b p0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ passes p0 while p1 is low
xmcode_pass_p program_xor p1 p0 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ passes p0 while p1 is low
xmcode_invert_p0_p program_xor p0 p1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ inverts p0 while p1 is high
xmcode_invert_p0_n program_xor p0 code_b vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ inverts p0 while p1 is high

* load decode
* terminal state: high bit low, low bits at one and mc low
* the load waits while mc is high, so every fb rising edge starts a whole cycle of n from any power-up state
xmterminal_down0 terminal_1 count_high_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xmterminal_down1 terminal_2 count_a_b terminal_1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xmterminal_down2 terminal_3 count_b terminal_2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xmterminal_down3 terminal_b modulus_b terminal_3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ four in series
xmterminal_up0 terminal_b count_high_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ one of the parallel pull-ups
xmterminal_up1 terminal_b count_a_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ one of the parallel pull-ups
xmterminal_up2 terminal_b count_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ one of the parallel pull-ups
xmterminal_up3 terminal_b modulus_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ one of the parallel pull-ups
* load rises only while clk is low and falls slowly after the load edge, so every load branch completes
xmload_up load_c terminal_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ charges seven gates in the low phase at ss
xmload_arm load clk load_c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ load cannot rise while clk is high
xmload_down load terminal_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, load stays high until the branches are done

* shared foot of the second stages
xmfoot evaluate clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ six second stages and their load branches

* program counter, a johnson pair and the high bit
* fb is the high bit, high for p - 3 cycles, so p is 5 to 7
xmcount_a_up count_a_c count_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ x has half a cycle to rise
xmcount_a_arm count_a_x clk count_a_c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens x to the pull-up while clk is low
xmcount_a_down count_a_x count_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ x has half a cycle to fall
xmcount_a_precharge count_a_y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges y while clk is low
xmcount_a_evaluate count_a_y count_a_x evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges y early in the high phase
xmcount_a_load count_a_y load count_a_l vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load branch, clears y within the high phase at ss
xmcount_a_code count_a_l p1 evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static load code, as wide as the load device
xmcount_a_rise count_a count_a_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-up, about 8 ff of gates
xmcount_a_hold count_a clk count_a_o vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down, open while clk is high
xmcount_a_fall count_a_o count_a_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ lower half of the output pull-down
xmcount_b_up count_b_c count_a_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ x has half a cycle to rise
xmcount_b_arm count_b_x clk count_b_c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens x to the pull-up while clk is low
xmcount_b_down count_b_x count_a_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ x has half a cycle to fall
xmcount_b_precharge count_b_y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges y while clk is low
xmcount_b_evaluate count_b_y count_b_x evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges y early in the high phase
xmcount_b_load count_b_y load count_b_l vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load branch, clears y within the high phase at ss
xmcount_b_code count_b_l program_xor evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static load code, as wide as the load device
xmcount_b_rise count_b count_b_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-up, about 8 ff of gates
xmcount_b_hold count_b clk count_b_o vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down, open while clk is high
xmcount_b_fall count_b_o count_b_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ lower half of the output pull-down
* the high bit holds until the low bits reach zero
xmcount_high_up0 count_high_u count_high_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ x has half a cycle to rise
xmcount_high_up1 count_high_c count_a_b count_high_u vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one of two in parallel
xmcount_high_up2 count_high_c count_b_b count_high_u vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one of two in parallel
xmcount_high_arm count_high_x clk count_high_c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens x to the pull-up while clk is low
xmcount_high_down0 count_high_x count_high_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ x has half a cycle to fall
xmcount_high_down1 count_high_x count_a_b count_high_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two in series, x has half a cycle
xmcount_high_down2 count_high_d count_b_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two in series, x has half a cycle
xmcount_high_precharge count_high_y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges y while clk is low
xmcount_high_evaluate count_high_y count_high_x evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges y early in the high phase
xmcount_high_load count_high_y load count_high_l vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load branch, clears y within the high phase at ss
xmcount_high_code count_high_l p2 evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static load code, as wide as the load device
xmcount_high_rise count_high count_high_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-up, about 8 ff of gates
xmcount_high_hold count_high clk count_high_o vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down, open while clk is high
xmcount_high_fall count_high_o count_high_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ lower half of the output pull-down
xmcount_a_invert_n count_a_b count_a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ fanout of two or three
xmcount_a_invert_p count_a_b count_a vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times the nmos
xmcount_b_invert_n count_b_b count_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ fanout of two or three
xmcount_b_invert_p count_b_b count_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times the nmos
xmcount_high_invert_n count_high_b count_high vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ fanout of two or three
xmcount_high_invert_p count_high_b count_high vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times the nmos

* swallow counter, binary down count of s1 and s0, cleared while mc is low
* s = 4 loads zero and counts four, so s2 only takes part in setting mc, and s is 0 to 4 and below p
xmswallow_a_up0 swallow_a_u modulus_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ x has half a cycle to rise
xmswallow_a_up1 swallow_a_c swallow_a swallow_a_u vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one of two in parallel
xmswallow_a_up2 swallow_a_c swallow_b_b swallow_a_u vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one of two in parallel
xmswallow_a_arm swallow_a_x clk swallow_a_c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens x to the pull-up while clk is low
xmswallow_a_down0 swallow_a_x modulus_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ x has half a cycle to fall
xmswallow_a_down1 swallow_a_x swallow_a swallow_a_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two in series, x has half a cycle
xmswallow_a_down2 swallow_a_d swallow_b_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two in series, x has half a cycle
xmswallow_a_precharge swallow_a_y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges y while clk is low
xmswallow_a_evaluate swallow_a_y swallow_a_x evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges y early in the high phase
xmswallow_a_load swallow_a_y load swallow_a_l vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load branch, clears y within the high phase at ss
xmswallow_a_code swallow_a_l s1 evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static load code, as wide as the load device
xmswallow_a_rise swallow_a swallow_a_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-up, about 8 ff of gates
xmswallow_a_hold swallow_a clk swallow_a_o vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down, open while clk is high
xmswallow_a_fall swallow_a_o swallow_a_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ lower half of the output pull-down
xmswallow_b_up0 swallow_b_u modulus_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, x has half a cycle
xmswallow_b_up1 swallow_b_c swallow_b swallow_b_u vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, x has half a cycle
xmswallow_b_arm swallow_b_x clk swallow_b_c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens x to the pull-up while clk is low
xmswallow_b_down0 swallow_b_x modulus_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ x has half a cycle to fall
xmswallow_b_down1 swallow_b_x swallow_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ x has half a cycle to fall
xmswallow_b_precharge swallow_b_y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges y while clk is low
xmswallow_b_evaluate swallow_b_y swallow_b_x evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges y early in the high phase
xmswallow_b_load swallow_b_y load swallow_b_l vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load branch, clears y within the high phase at ss
xmswallow_b_code swallow_b_l s0 evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static load code, as wide as the load device
xmswallow_b_rise swallow_b swallow_b_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-up, about 8 ff of gates
xmswallow_b_hold swallow_b clk swallow_b_o vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down, open while clk is high
xmswallow_b_fall swallow_b_o swallow_b_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ lower half of the output pull-down
xmswallow_b_invert_n swallow_b_b swallow_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ fanout of two or three
xmswallow_b_invert_p swallow_b_b swallow_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u $ 1.5 times the nmos

* modulus register, stores mc low
* the load sets mc through the first stage, so mc rises through the output pull-down at the clock edge
xmmodulus_up0 modulus_u1 mc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ x has half a cycle to rise
xmmodulus_up1 modulus_u2 swallow_a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, x has half a cycle
xmmodulus_up2 modulus_u1 swallow_b_b modulus_u2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, x has half a cycle
xmmodulus_up3 modulus_c load modulus_u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ x has half a cycle to rise
xmmodulus_up4 modulus_u3 s2 modulus_u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ three in series
xmmodulus_up5 modulus_u4 s1 modulus_u3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ three in series
xmmodulus_up6 modulus_c s0 modulus_u4 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ three in series
xmmodulus_arm modulus_x clk modulus_c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens x to the pull-up while clk is low
xmmodulus_down0 modulus_x mc modulus_d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mc and the swallow count not at one
xmmodulus_down1 modulus_d1 swallow_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of two parallel
xmmodulus_down2 modulus_d1 swallow_b_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of two parallel
xmmodulus_down3 modulus_x load modulus_d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ load with s not zero
xmmodulus_down4 modulus_d2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of three parallel
xmmodulus_down5 modulus_d2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of three parallel
xmmodulus_down6 modulus_d2 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one of three parallel
xmmodulus_precharge modulus_y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges y while clk is low
xmmodulus_evaluate modulus_y modulus_x evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharges y early in the high phase
xmmodulus_rise modulus_b modulus_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-up, about 8 ff of gates
xmmodulus_hold modulus_b clk modulus_o vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down, open while clk is high
xmmodulus_fall modulus_o modulus_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ lower half of the output pull-down

* outputs
xmmc_drive_n mc modulus_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the level converter, its wire and three gates here
xmmc_drive_p mc modulus_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 1.5 times the nmos
xmfb_drive_n fb count_high_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the detector and its wire
xmfb_drive_p fb count_high_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 1.5 times the nmos
.ends counters
