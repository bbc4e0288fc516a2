* ---------------------------------------------------------------------------
* hq_ind.sp    centre-tapped lumped inductor, Q of 10
* ---------------------------------------------------------------------------
* L is the differential inductance from P to N. Each half carries L/(2(1+k))
* so that the coupled pair still shows L differentially (both halves are
* declared from P towards N, so their fluxes add). The series loss
* sets Q = 10 at 37 GHz and is held constant with frequency.

.subckt hq_ind P N CT l=300p k=0.5 q=10 fq=37e9 cpar=4f
.param lhalf = {l/(2*(1+k))}
.param rhalf = {6.2832*fq*l/q/2}

* halves
Lp  P   p1  {lhalf}
Rp  p1  CT  {rhalf}
Rn  CT  n1  {rhalf}
Ln  n1  N   {lhalf}
Kpn Lp  Ln  {k}

* winding capacitance
Cpn P   N   {cpar}
.ends hq_ind
