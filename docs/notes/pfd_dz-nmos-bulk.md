# pfd_dz: an NMOS with its bulk on vdd held a flip-flop output at 0.42 V

**Seen.** Bench pfd_dz, slow corner, 2.4 ns lag: the PFD's reset came 0.78 ns after the later
raw output, and the next ref edge was lost. Printing node voltages every 0.1 ns showed the
flip-flop's qb node falling only to 0.42 V, and the reset NOR rising slowly from it.

**Cause.** A netlist slip: the upper NMOS of the qb pull-down stack had its bulk on vdd, so its
source junction conducted.

**Fix.** Bulk on gnd; every NMOS of the file was checked for a gnd bulk and every PMOS for a vdd
bulk. qb now reaches the rail and the reset follows in 0.17 ns at slow.
