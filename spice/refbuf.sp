* refbuf.sp  Reference input buffer and search-pattern select
*==============================================================================
* ckr and lin leave through identical gates: a NAND-NAND select, then a splitter with a
* cross-coupled pair. With run = 1 both selects pass ck, so the two are the same circuit in
* the same state and rise together. With run = 0 lin passes the retimed pattern patr.
* stb is high from the falling edge after patr rises to the next one, so it is centred on the
* ck rise one period after patr's. The latches are C2MOS, dynamic for at most half a period.
.subckt refbuf ref pat run stb ckr ckrb lin linb vdd vss

*---- input squaring ----
Ni1p   ck1      ref    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ light load on ref
Ni1n   ck1      ref    vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Ni2p   ck       ck1    vdd    vdd   pmos_rvt   nfin=5  l=20n  asej=3.375f psej=185n adej=3.375f pdej=185n   $ 5 fins: drives selects and latches
Ni2n   ck       ck1    vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ 4 fins: even edges with Ni2p
Nc1p   ckn      ck     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ clock complement for five latches
Nc1n   ckn      ck     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nr1p   runb     run    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ run complement, minimum
Nr1n   runb     run    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n

*---- search retiming ----
* L1, open while ck low
NL1a   n1a      pat    vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ minimum: drives one gate
NL1b   n1       ck     n1a    vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL1c   n1       ckn    n1b    vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL1d   n1b      pat    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n
* L2, open while ck high: patr
NL2a   n2a      n1     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ 2 fins: select NAND and L3
NL2b   patr     ckn    n2a    vdd   pmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n
NL2c   patr     ck     n2b    vss   nmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n
NL2d   n2b      n1     vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n
* L3, open while ck low
NL3a   n3a      patr   vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ minimum
NL3b   n3       ck     n3a    vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL3c   n3       ckn    n3b    vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL3d   n3b      patr   vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n
* L4, patr one period later
NL4a   n4a      n3     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ minimum
NL4b   n4       ckn    n4a    vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL4c   n4       ck     n4b    vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL4d   n4b      n3     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n
* L5, open while ck low
NL5a   n5a      n4     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n   $ minimum
NL5b   n5       ck     n5a    vdd   pmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL5c   n5       ckn    n5b    vss   nmos_rvt   nfin=1  l=20n  asej=0.459f psej=34n adej=0.675f pdej=77n
NL5d   n5b      n4     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.459f pdej=34n
* stb = nor(n3, not n5)
Ns1p   n5i      n5     vdd    vdd   pmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n   $ minimum
Ns1n   n5i      n5     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Ns2a   s2a      n3     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=0.918f pdej=34n   $ 2 fins: drives lockdet select
Ns2b   stb      n5i    s2a    vdd   pmos_rvt   nfin=2  l=20n  asej=0.918f psej=34n adej=1.35f pdej=104n
Ns2c   stb      n3     vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n
Ns2d   stb      n5i    vss    vss   nmos_rvt   nfin=1  l=20n  asej=0.675f psej=77n adej=0.675f pdej=77n

*---- line select: z = ck.run + patr.runb ----
Nla1   na       ck     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ ck on the output-side nmos
Nla2   na       run    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nla3   na       ck     nax    vss   nmos_rvt   nfin=3  l=20n  asej=1.377f psej=34n adej=2.025f pdej=131n   $ 3 fins: series pair
Nla4   nax      run    vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=1.377f pdej=34n
Nlb1   nb       patr   vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ NAND(patr, runb)
Nlb2   nb       runb   vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nlb3   nb       patr   nbx    vss   nmos_rvt   nfin=3  l=20n  asej=1.377f psej=34n adej=2.025f pdej=131n
Nlb4   nbx      runb   vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=1.377f pdej=34n
Nlz1   z        na     vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ na on the output side
Nlz2   z        nb     vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nlz3   z        na     nzx    vss   nmos_rvt   nfin=4  l=20n  asej=1.836f psej=34n adej=2.7f pdej=158n   $ 4 fins: series pair
Nlz4   nzx      nb     vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=1.836f pdej=34n

*---- ckr select, the twin ----
Nra1   ra       ck     vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nla1..4
Nra2   ra       vdd    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nra3   ra       ck     rax    vss   nmos_rvt   nfin=3  l=20n  asej=1.377f psej=34n adej=2.025f pdej=131n
Nra4   rax      vdd    vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=1.377f pdej=34n
Nrb1   rb       vss    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ as Nlb1..4, always 1
Nrb2   rb       vss    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nrb3   rb       vss    rbx    vss   nmos_rvt   nfin=3  l=20n  asej=1.377f psej=34n adej=2.025f pdej=131n
Nrb4   rbx      vss    vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=1.377f pdej=34n
Nrz1   zr       ra     vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ as Nlz1..4
Nrz2   zr       rb     vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nrz3   zr       ra     rzx    vss   nmos_rvt   nfin=4  l=20n  asej=1.836f psej=34n adej=2.7f pdej=158n
Nrz4   rzx      rb     vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=1.836f pdej=34n

*---- lin and linb splitter ----
Nlp1   lp       z      vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ first inverter of the true path
Nlp2   lp       z      vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nlq1   lq       vdd    z      vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ pass gate: one inverter delay
Nlq2   lq       vss    z      vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nlo1   lin      lp     vdd    vdd   pmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ 4 fins: about 4x the s0 input
Nlo2   lin      lp     vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n
Nlo3   linb     lq     vdd    vdd   pmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n
Nlo4   linb     lq     vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n
Nlk1   linb     lin    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n   $ cross-coupled: aligns the crossing
Nlk2   linb     lin    vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nlk3   lin      linb   vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nlk4   lin      linb   vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n

*---- ckr and ckrb splitter, the twin ----
Nrp1   rp       zr     vdd    vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n   $ as Nlp1..Nlk4
Nrp2   rp       zr     vss    vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nrq1   rq       vdd    zr     vss   nmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nrq2   rq       vss    zr     vdd   pmos_rvt   nfin=3  l=20n  asej=2.025f psej=131n adej=2.025f pdej=131n
Nro1   ckr      rp     vdd    vdd   pmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n   $ as Nlo1..4
Nro2   ckr      rp     vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n
Nro3   ckrb     rq     vdd    vdd   pmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n
Nro4   ckrb     rq     vss    vss   nmos_rvt   nfin=4  l=20n  asej=2.7f psej=158n adej=2.7f pdej=158n
Nrk1   ckrb     ckr    vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nrk2   ckrb     ckr    vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nrk3   ckr      ckrb   vdd    vdd   pmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n
Nrk4   ckr      ckrb   vss    vss   nmos_rvt   nfin=2  l=20n  asej=1.35f psej=104n adej=1.35f pdej=104n

*---- lin load twin ----
Nld1   ldm      lin    vdd    vdd   pmos_rvt   nfin=6  l=20n  asej=4.05f psej=212n adej=4.05f pdej=212n   $ div4 and refmon clock inputs
Nld2   ldm      lin    vss    vss   nmos_rvt   nfin=9  l=20n  asej=6.075f psej=293n adej=6.075f pdej=293n

*---- wire load ----
Cw1   ck1   vss   {0.15f*wfac}
Cw2   ck    vss   {0.15f*wfac}
Cw3   ckn   vss   {0.15f*wfac}
Cw4   runb  vss   {0.15f*wfac}
Cw5   n1a   vss   {0.15f*wfac}
Cw6   n1    vss   {0.15f*wfac}
Cw7   n1b   vss   {0.15f*wfac}
Cw8   n2a   vss   {0.15f*wfac}
Cw9   patr  vss   {0.15f*wfac}
Cw10  n2b   vss   {0.15f*wfac}
Cw11  n3a   vss   {0.15f*wfac}
Cw12  n3    vss   {0.15f*wfac}
Cw13  n3b   vss   {0.15f*wfac}
Cw14  n4a   vss   {0.15f*wfac}
Cw15  n4    vss   {0.15f*wfac}
Cw16  n4b   vss   {0.15f*wfac}
Cw17  n5a   vss   {0.15f*wfac}
Cw18  n5    vss   {0.15f*wfac}
Cw19  n5b   vss   {0.15f*wfac}
Cw20  n5i   vss   {0.15f*wfac}
Cw21  s2a   vss   {0.15f*wfac}
Cw22  na    vss   {0.15f*wfac}
Cw23  nax   vss   {0.15f*wfac}
Cw24  nb    vss   {0.15f*wfac}
Cw25  nbx   vss   {0.15f*wfac}
Cw26  z     vss   {0.15f*wfac}
Cw27  nzx   vss   {0.15f*wfac}
Cw28  ra    vss   {0.15f*wfac}
Cw29  rax   vss   {0.15f*wfac}
Cw30  rb    vss   {0.15f*wfac}
Cw31  rbx   vss   {0.15f*wfac}
Cw32  zr    vss   {0.15f*wfac}
Cw33  rzx   vss   {0.15f*wfac}
Cw34  lp    vss   {0.15f*wfac}
Cw35  lq    vss   {0.15f*wfac}
Cw36  rp    vss   {0.15f*wfac}
Cw37  rq    vss   {0.15f*wfac}
Cw38  ldm   vss   {0.15f*wfac}
.ends
