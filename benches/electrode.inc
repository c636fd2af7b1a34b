* ELECTRODE MODEL
* 1 kOhm tissue, 10 kOhm in parallel with 100 nF at the interface, 100 Ohm to the return
* e_mid, which each deck drives. vamm reads the current out of ELEC.
vamm elec e_tissue 0
rt e_tissue e_interface 1k
re e_interface e_return 10k
ce e_interface e_return 100n
rbench e_return e_mid 100
