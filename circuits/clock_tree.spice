* ==============================================================================
* clock_tree.spice  Balanced clock tree for comparators and encoder
* ==============================================================================

.subckt clock_tree clk ck01 ck02 ck03 ck04 ck05 ck06 ck07 ck08 ck09 ck10 ck11 ck12 ck13 ck14 ck15 cke vdd vss

* ------------------------------------------------------------------------------
* Input and root
* ------------------------------------------------------------------------------

* Four inversions reach every ckNN and two reach cke, so cke rises two stages
* before ck. The encoder then captures t while the SR latches still hold the
* previous decisions, and the next decision cannot reach t before the capture.
xin_n       clk_b     clk       vss vss sky130_fd_pr__nfet_01v8 w=5     l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ drives root and cke, clk pin sees about 25 fF behind 50 ohm
xin_p       clk_b     clk       vdd vdd sky130_fd_pr__pfet_01v8 w=15.5  l=0.15 ad=4.495  as=4.495  pd=31.58 ps=31.58 $ 3x n to match the ck fall delay to the rise

xroot_n     ck_root   clk_b     vss vss sky130_fd_pr__nfet_01v8 w=6.5   l=0.15 ad=1.885  as=1.885  pd=13.58 ps=13.58 $ drives three branches, fanout about 3
xroot_p     ck_root   clk_b     vdd vdd sky130_fd_pr__pfet_01v8 w=18    l=0.15 ad=5.22   as=5.22   pd=36.58 ps=36.58 $ its rise leads the sampling edge of ck

* ------------------------------------------------------------------------------
* Encoder clock
* ------------------------------------------------------------------------------

xcke_n      cke       clk_b     vss vss sky130_fd_pr__nfet_01v8 w=5     l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ 19 flip-flop clock pins (36 fF) and 30 fF of wire
xcke_p      cke       clk_b     vdd vdd sky130_fd_pr__pfet_01v8 w=13    l=0.15 ad=3.77   as=3.77   pd=26.58 ps=26.58 $ cke rise in 90 ps at ss, delay equal to the root's

* ------------------------------------------------------------------------------
* Branches
* ------------------------------------------------------------------------------

xbranch1_n  branch1_b ck_root   vss vss sky130_fd_pr__nfet_01v8 w=7     l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58 $ five leaves, 65 um of gate, fanout about 4
xbranch1_p  branch1_b ck_root   vdd vdd sky130_fd_pr__pfet_01v8 w=18    l=0.15 ad=5.22   as=5.22   pd=36.58 ps=36.58 $ 2.5x n, its rise leads the fall of ck
xbranch2_n  branch2_b ck_root   vss vss sky130_fd_pr__nfet_01v8 w=7     l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
xbranch2_p  branch2_b ck_root   vdd vdd sky130_fd_pr__pfet_01v8 w=18    l=0.15 ad=5.22   as=5.22   pd=36.58 ps=36.58
xbranch3_n  branch3_b ck_root   vss vss sky130_fd_pr__nfet_01v8 w=7     l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
xbranch3_p  branch3_b ck_root   vdd vdd sky130_fd_pr__pfet_01v8 w=18    l=0.15 ad=5.22   as=5.22   pd=36.58 ps=36.58

* ------------------------------------------------------------------------------
* Leaves
* ------------------------------------------------------------------------------

* Branches and leaves are identical and equally loaded. Skew between comparators
* then comes only from the top-level wires, which must stay matched.
xleaf01_n   ck01      branch1_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ ck fall into 45 fF in 50 ps at ss
xleaf01_p   ck01      branch1_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ ck rise into 45 fF in 55 ps at ss
xleaf02_n   ck02      branch1_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf02_p   ck02      branch1_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf03_n   ck03      branch1_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf03_p   ck03      branch1_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf04_n   ck04      branch1_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf04_p   ck04      branch1_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf05_n   ck05      branch1_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf05_p   ck05      branch1_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58

xleaf06_n   ck06      branch2_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf06_p   ck06      branch2_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf07_n   ck07      branch2_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf07_p   ck07      branch2_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf08_n   ck08      branch2_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf08_p   ck08      branch2_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf09_n   ck09      branch2_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf09_p   ck09      branch2_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf10_n   ck10      branch2_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf10_p   ck10      branch2_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58

xleaf11_n   ck11      branch3_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf11_p   ck11      branch3_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf12_n   ck12      branch3_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf12_p   ck12      branch3_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf13_n   ck13      branch3_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf13_p   ck13      branch3_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf14_n   ck14      branch3_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf14_p   ck14      branch3_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xleaf15_n   ck15      branch3_b vss vss sky130_fd_pr__nfet_01v8 w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58 
xleaf15_p   ck15      branch3_b vdd vdd sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58

.ends clock_tree
