.subckt bias vdd vss en byp nb pb nr vref
* ideal unit currents into the interface's diode banks
Bpb pb vss I = {3.5u*(vdd/0.7)/rscale}*u(v(en,vss)-{vdd/2})
Bnb vdd nb I = {3.5u*(vdd/0.7)/rscale}*u(v(en,vss)-{vdd/2})
Bnr vdd nr I = {14u*(vdd/0.7)/rscale}*u(v(en,vss)-{vdd/2})
Npb pb pb vdd vdd pmos_lvt l=20n nfin=16
Nnb nb nb vss vss nmos_lvt l=20n nfin=16
Nnr1 nr nr mid vss nmos_lvt l=20n nfin=8
Nnr2 mid nr vss vss nmos_lvt l=20n nfin=8
Rpb pb vdd 1g
Rnb nb vss 1g
Rnr nr vss 1g
* tuning pair's reference at vdd/2 through a resistor
Evref vh vss vdd vss 0.5
Rvref vh vref 10k
.ends bias
