** The deck of tests/cases/paths/hand.v for the rise and fall of input c under
** side vector 0 (a and b low, so z falls as c rises), as the test in
** tests/test_paths.cpp sets it: ramps of 0.5 ns from 0.3 ns and from one
** window of 2 ns later. Written out by hand from that setting, hand.v and the
** port order of hand_cells.spice.
* nadir-watch single-input change deck, hand, c rising and falling under side vector 0
.include /corner/header.spice
.include /kit/cells.spice
vdd vdd 0 dc 0.6
vss vss 0 dc 0
v_a n_a 0 dc 0
v_b n_b 0 dc 0
v_c n_c 0 pwl(0 0 3e-10 0 8e-10 0.6 2.3e-09 0.6 2.8e-09 0)
xu1 n_n1 n_a n_b vdd vss sg13g2_nand2_2
xu2 n_n2 n_a vdd vss sg13g2_inv_1
xu3 n_y n_n1 n_n2 vdd vss sg13g2_nand2_2
xu4 n_z n_n1 n_c vdd vss sg13g2_nand2_2
c_y n_y 0 1.5e-14
c_z n_z 0 1.5e-14
.control
set num_threads=1
tran 1e-12 4.31e-09 0 1e-12
meas tran c0_in when v(n_c)=0.3 rise=1 from=3e-10 to=2.3e-09
meas tran c0e0_out when v(n_z)=0.3 fall=last from=3e-10 to=2.3e-09
meas tran c0e0_before find v(n_z) at=3e-10
meas tran c0e0_after find v(n_z) at=2.3e-09
meas tran c1_in when v(n_c)=0.3 fall=1 from=2.3e-09 to=4.3e-09
meas tran c1e0_out when v(n_z)=0.3 rise=last from=2.3e-09 to=4.3e-09
meas tran c1e0_before find v(n_z) at=2.3e-09
meas tran c1e0_after find v(n_z) at=4.3e-09
echo direct_done
.endc
.end
