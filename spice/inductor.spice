.subckt inductor p n l=312.5p
* Half of the 6 GHz series resistance is present at DC, and the Rskin-Lskin branch, whose
* corner sits at 6 GHz, adds the other half as the skin effect. The branch's inductance
* falls with frequency, which shortens group delay, so Lmain is trimmed to make the group
* inductance equal l at 3 GHz. Q is then 12.0 at 6 GHz.
.param w6 = {2 * 3.14159265 * 6e9}
.param rsix = {w6 * l / 12}
Lmain p 1 {0.96 * l}
Rdc 1 2 {rsix / 2}
Rskin 2 n {rsix}
Lskin 2 n {l / 12}
.ends inductor
