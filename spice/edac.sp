* edac.sp  Exponential resistor-ladder DAC with 16:1 tap select
*==============================================================================
* The ladder follows the thesis "Fully Integrated High-Frequency Clock Generation and
* Synchronization Techniques" (S. Park, 2020), section 3.3.1. With R1 = R2/5 and the shunt
* R3 = R2 (1 + R2/R1) on each inner node, V[k] = vhi 1.2^(k-15).
* Every tap lies below 0.3 V, so nmos switches alone pass it with at least 0.36 V of gate
* drive at 0.665 V. vk loads only the op-amp gate.
.subckt edac c0 c1 c2 c3 vhi vk vdd vss

*---- ladder: R1 = 2k, R2 = 10k ----
R15      vhi   n14  {2k*rfac}                            $ R1
R14      n14   n13  {2k*rfac}
R13      n13   n12  {2k*rfac}
R12      n12   n11  {2k*rfac}
R11      n11   n10  {2k*rfac}
R10      n10   n9   {2k*rfac}
R9       n9    n8   {2k*rfac}
R8       n8    n7   {2k*rfac}
R7       n7    n6   {2k*rfac}
R6       n6    n5   {2k*rfac}
R5       n5    n4   {2k*rfac}
R4       n4    n3   {2k*rfac}
R3       n3    n2   {2k*rfac}
R2       n2    n1   {2k*rfac}
R1       n1    n0   {2k*rfac}
R0       n0    vss  {10k*rfac}                           $ R2: input resistance 12k, 5 uW

*---- shunts: R3 = 6 R2 ----
Rs14     n14   vss  {60k*rfac}                           $ R3 = R2 (1 + R2/R1)
Rs13     n13   vss  {60k*rfac}
Rs12     n12   vss  {60k*rfac}
Rs11     n11   vss  {60k*rfac}
Rs10     n10   vss  {60k*rfac}
Rs9      n9    vss  {60k*rfac}
Rs8      n8    vss  {60k*rfac}
Rs7      n7    vss  {60k*rfac}
Rs6      n6    vss  {60k*rfac}
Rs5      n5    vss  {60k*rfac}
Rs4      n4    vss  {60k*rfac}
Rs3      n3    vss  {60k*rfac}
Rs2      n2    vss  {60k*rfac}
Rs1      n1    vss  {60k*rfac}

*---- code inverters ----
Nib0   c0b      c0     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ drives switch gates only
Nip0   c0b      c0     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nib1   c1b      c1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nip1   c1b      c1     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nib2   c2b      c2     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nip2   c2b      c2     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nib3   c3b      c3     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nip3   c3b      c3     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n

*---- switch tree ----
* Switches are lvt for their on-resistance at 0.36 V of gate drive. slvt switches would leak
* too much when off at 125 C.
* level 0 (c0)
N0_0a  l0_0     c0b    n0     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ lvt: on-resistance
N0_0b  l0_0     c0     n1     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_1a  l0_1     c0b    n2     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_1b  l0_1     c0     n3     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_2a  l0_2     c0b    n4     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_2b  l0_2     c0     n5     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_3a  l0_3     c0b    n6     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_3b  l0_3     c0     n7     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_4a  l0_4     c0b    n8     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_4b  l0_4     c0     n9     vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_5a  l0_5     c0b    n10    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_5b  l0_5     c0     n11    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_6a  l0_6     c0b    n12    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_6b  l0_6     c0     n13    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_7a  l0_7     c0b    n14    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N0_7b  l0_7     c0     vhi    vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
* level 1 (c1)
N1_0a  l1_0     c1b    l0_0   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as level 0
N1_0b  l1_0     c1     l0_1   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N1_1a  l1_1     c1b    l0_2   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N1_1b  l1_1     c1     l0_3   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N1_2a  l1_2     c1b    l0_4   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N1_2b  l1_2     c1     l0_5   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N1_3a  l1_3     c1b    l0_6   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N1_3b  l1_3     c1     l0_7   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
* level 2 (c2)
N2_0a  l2_0     c2b    l1_0   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as level 0
N2_0b  l2_0     c2     l1_1   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N2_1a  l2_1     c2b    l1_2   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
N2_1b  l2_1     c2     l1_3   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
* level 3 (c3)
N3_0a  vk       c3b    l2_0   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ as level 0
N3_0b  vk       c3     l2_1   vss   nmos_lvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n

*---- wire load ----
Cw_n0    n0    vss  {0.15f*wfac}
Cw_n1    n1    vss  {0.15f*wfac}
Cw_n2    n2    vss  {0.15f*wfac}
Cw_n3    n3    vss  {0.15f*wfac}
Cw_n4    n4    vss  {0.15f*wfac}
Cw_n5    n5    vss  {0.15f*wfac}
Cw_n6    n6    vss  {0.15f*wfac}
Cw_n7    n7    vss  {0.15f*wfac}
Cw_n8    n8    vss  {0.15f*wfac}
Cw_n9    n9    vss  {0.15f*wfac}
Cw_n10   n10   vss  {0.15f*wfac}
Cw_n11   n11   vss  {0.15f*wfac}
Cw_n12   n12   vss  {0.15f*wfac}
Cw_n13   n13   vss  {0.15f*wfac}
Cw_n14   n14   vss  {0.15f*wfac}
Cw_c0b   c0b   vss  {0.15f*wfac}
Cw_c1b   c1b   vss  {0.15f*wfac}
Cw_c2b   c2b   vss  {0.15f*wfac}
Cw_c3b   c3b   vss  {0.15f*wfac}
Cw_l0_0  l0_0  vss  {0.15f*wfac}
Cw_l0_1  l0_1  vss  {0.15f*wfac}
Cw_l0_2  l0_2  vss  {0.15f*wfac}
Cw_l0_3  l0_3  vss  {0.15f*wfac}
Cw_l0_4  l0_4  vss  {0.15f*wfac}
Cw_l0_5  l0_5  vss  {0.15f*wfac}
Cw_l0_6  l0_6  vss  {0.15f*wfac}
Cw_l0_7  l0_7  vss  {0.15f*wfac}
Cw_l1_0  l1_0  vss  {0.15f*wfac}
Cw_l1_1  l1_1  vss  {0.15f*wfac}
Cw_l1_2  l1_2  vss  {0.15f*wfac}
Cw_l1_3  l1_3  vss  {0.15f*wfac}
Cw_l2_0  l2_0  vss  {0.15f*wfac}
Cw_l2_1  l2_1  vss  {0.15f*wfac}
.ends edac
