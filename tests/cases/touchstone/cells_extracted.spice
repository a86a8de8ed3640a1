* The cells of bench sparams
* spdt, extracted by the project
* spdt
.subckt spdt c a b ta tb sel cal vdd vss
.ends spdt
* dpdt, extracted by the project
* dpdt
.subckt dpdt a b a2 b2 cross vdd vss
.ends dpdt
