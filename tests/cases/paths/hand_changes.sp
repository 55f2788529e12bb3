** The deck of tests/cases/paths/hand.v for the rise and fall of input c under
** side vector 0 (a and b low, so z falls as c rises), as the test in
** tests/test_paths.cpp sets it: the hand rise from 0.3 ns (shares 0.05, 0.5,
** 0.95 and 1 at 0.5, 1, 1.5 and 2.5 times 0.3 ns after it) and the hand fall
** one window of 2 ns later (at 0.25, 0.75, 1.25 and 2 times 0.3 ns after it).
** Written out by hand from that setting, hand.v and the port order of
** hand_cells.spice.
* nadir-watch single-input change deck, hand, c rising and falling under side vector 0
.include /corner/header.spice
.include /kit/cells.spice
vdd vdd 0 dc 0.6
vss vss 0 dc 0
v_a n_a 0 dc 0
v_b n_b 0 dc 0
v_c n_c 0 pwl(0 0 3e-10 0 4.5e-10 0.03 6e-10 0.3 7.5e-10 0.57 1.05e-09 0.6 2.3e-09 0.6 2.375e-09 0.57 2.525e-09 0.3 2.675e-09 0.03 2.9e-09 0)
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
