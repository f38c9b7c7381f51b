* five-stage level-1 ring whose late edge moves with reltol
*@ records 1
{{options}}
.model nch nmos level=1 vto=0.5 kp=100u lambda=0.05
.model pch pmos level=1 vto=-0.5 kp=40u lambda=0.05

.subckt inv a y vdd
mn y a 0 0 nch w=1u l=0.2u
mp y a vdd vdd pch w=2.5u l=0.2u
c1 y 0 20f
.ends

vdd vdd 0 1.8
x1 s5 s1 vdd inv
x2 s1 s2 vdd inv
x3 s2 s3 vdd inv
x4 s3 s4 vdd inv
x5 s4 s5 vdd inv
.ic v(s1)=0

* The time step is left to ngspice's own control, so tolerances show in the 40th edge.
.control
set num_threads=1
tran 100p 40n
meas tran t_late when v(s1)=0.9 rise=40
echo "NS t_late=$&t_late"
.endc
.end
