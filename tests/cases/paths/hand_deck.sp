** The deck of tests/cases/paths/hand.v for its path b fall to z fall, as the test
** in tests/test_paths.cpp sets it. Written by path_deck and checked line by line
** against hand.v and the port order of hand_cells.spice. b falls from 0.3 ns in
** the hand fall shape at 0.3 ns: shares 0.05, 0.5, 0.95 and 1 at 0.25, 0.75, 1.25
** and 2 times 0.3 ns after it.
* nadir-watch whole-path deck, hand, b fall to z fall
.include /corner/header.spice
.include /kit/cells.spice
vdd vdd 0 dc 0.6
vss vss 0 dc 0
v_a n_a 0 dc 0.6
v_b n_b 0 pwl(0 0.6 3e-10 0.6 3.75e-10 0.57 5.25e-10 0.3 6.75e-10 0.03 9e-10 0)
v_c n_c 0 dc 0.6
xu1 n_n1 n_a n_b vdd vss sg13g2_nand2_2
xu2 n_n2 n_a vdd vss sg13g2_inv_1
xu3 n_y n_n1 n_n2 vdd vss sg13g2_nand2_2
xu4 n_z n_n1 n_c vdd vss sg13g2_nand2_2
c_y n_y 0 1.5e-14
c_z n_z 0 1.5e-14
.control
set num_threads=1
save v(n_b) v(n_z)
tran 1e-12 4e-09 0 1e-12
meas tran path_delay trig v(n_b) val=0.3 fall=1 targ v(n_z) val=0.3 fall=1
let end_level = v(n_z)[length(v(n_z)) - 1]
print end_level
echo direct_done
.endc
.end
