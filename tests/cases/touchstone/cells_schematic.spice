* The cells of bench sparams
* spdt
.subckt spdt c a b ta tb sel cal vdd vss
.ends spdt
* dpdt
.subckt dpdt a b a2 b2 cross vdd vss
.ends dpdt
