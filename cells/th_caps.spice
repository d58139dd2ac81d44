* Hold capacitors, four 250 fF MIM units per side
.subckt th_caps sum_p plate_p sum_n plate_n

* positive side
* Each unit is its own instance so that mismatch draws differ.
xunit_p1 sum_p plate_p cap_cmim w=12.9u l=12.9u $ 252 fF at tt
xunit_p2 sum_p plate_p cap_cmim w=12.9u l=12.9u
xunit_p3 sum_p plate_p cap_cmim w=12.9u l=12.9u
xunit_p4 sum_p plate_p cap_cmim w=12.9u l=12.9u
cbottom_p1 plate_p 0 25f $ plate to substrate, 10%
cbottom_p2 plate_p 0 25f
cbottom_p3 plate_p 0 25f
cbottom_p4 plate_p 0 25f

* negative side
xunit_n1 sum_n plate_n cap_cmim w=12.9u l=12.9u
xunit_n2 sum_n plate_n cap_cmim w=12.9u l=12.9u
xunit_n3 sum_n plate_n cap_cmim w=12.9u l=12.9u
xunit_n4 sum_n plate_n cap_cmim w=12.9u l=12.9u
cbottom_n1 plate_n 0 25f
cbottom_n2 plate_n 0 25f
cbottom_n3 plate_n 0 25f
cbottom_n4 plate_n 0 25f

* summing-node wiring
csum_p sum_p 0 8f $ wire
csum_n sum_n 0 8f $ wire

.ends th_caps
