* Hold capacitors, four 250 fF MIM units per side
.subckt th_caps sum_p plate_p sum_n plate_n vssa

* positive side
* Each unit is its own instance so that mismatch draws differ.
xunit_p1 sum_p plate_p cap_cmim w=12.9u l=12.9u $ 252 fF at tt
xunit_p2 sum_p plate_p cap_cmim w=12.9u l=12.9u
xunit_p3 sum_p plate_p cap_cmim w=12.9u l=12.9u
xunit_p4 sum_p plate_p cap_cmim w=12.9u l=12.9u

* negative side
xunit_n1 sum_n plate_n cap_cmim w=12.9u l=12.9u
xunit_n2 sum_n plate_n cap_cmim w=12.9u l=12.9u
xunit_n3 sum_n plate_n cap_cmim w=12.9u l=12.9u
xunit_n4 sum_n plate_n cap_cmim w=12.9u l=12.9u

* The ring of dummy units in the layout has both plates on vssa, so it carries no charge and
* LVS drops it as shorted.
.ends th_caps
