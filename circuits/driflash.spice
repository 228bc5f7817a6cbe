* ==============================================================================
* driflash.spice  Flash converter top level
* ==============================================================================

.include comparator_top.spice
.include sr_latch.spice
.include clock_tree.spice
.include tail_bias.spice

.subckt driflash vinp vinn clk rng rst_n
+ trim01_0 trim01_1 trim01_2 trim01_3 trim01_4 trim01_5
+ trim02_0 trim02_1 trim02_2 trim02_3 trim02_4 trim02_5
+ trim03_0 trim03_1 trim03_2 trim03_3 trim03_4 trim03_5
+ trim04_0 trim04_1 trim04_2 trim04_3 trim04_4 trim04_5
+ trim05_0 trim05_1 trim05_2 trim05_3 trim05_4 trim05_5
+ trim06_0 trim06_1 trim06_2 trim06_3 trim06_4 trim06_5
+ trim07_0 trim07_1 trim07_2 trim07_3 trim07_4 trim07_5
+ trim08_0 trim08_1 trim08_2 trim08_3 trim08_4 trim08_5
+ trim09_0 trim09_1 trim09_2 trim09_3 trim09_4 trim09_5
+ trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5
+ trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5
+ trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5
+ trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5
+ trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5
+ trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5
+ code0 code1 code2 code3 vdd vss

* clock tree
xclock clk ck01 ck02 ck03 ck04 ck05 ck06 ck07 ck08 ck09 ck10 ck11 ck12 ck13 ck14 ck15 cke vdd vss clock_tree

* tail level
xbias  rng vtail vdd vss tail_bias

* comparators
* Comparator k takes bank |k - 8|, with its plates swapped below comparator 8.
xcmp01 vinp vinn ck01 outp01 outn01 vrp01 vrn01 trim01_0 trim01_1 trim01_2 trim01_3 trim01_4 trim01_5 rng vtail vdd vss comparator
xref01 vrn01 vrp01 rng vdd vss reference_bank_7
xcmp02 vinp vinn ck02 outp02 outn02 vrp02 vrn02 trim02_0 trim02_1 trim02_2 trim02_3 trim02_4 trim02_5 rng vtail vdd vss comparator
xref02 vrn02 vrp02 rng vdd vss reference_bank_6
xcmp03 vinp vinn ck03 outp03 outn03 vrp03 vrn03 trim03_0 trim03_1 trim03_2 trim03_3 trim03_4 trim03_5 rng vtail vdd vss comparator
xref03 vrn03 vrp03 rng vdd vss reference_bank_5
xcmp04 vinp vinn ck04 outp04 outn04 vrp04 vrn04 trim04_0 trim04_1 trim04_2 trim04_3 trim04_4 trim04_5 rng vtail vdd vss comparator
xref04 vrn04 vrp04 rng vdd vss reference_bank_4
xcmp05 vinp vinn ck05 outp05 outn05 vrp05 vrn05 trim05_0 trim05_1 trim05_2 trim05_3 trim05_4 trim05_5 rng vtail vdd vss comparator
xref05 vrn05 vrp05 rng vdd vss reference_bank_3
xcmp06 vinp vinn ck06 outp06 outn06 vrp06 vrn06 trim06_0 trim06_1 trim06_2 trim06_3 trim06_4 trim06_5 rng vtail vdd vss comparator
xref06 vrn06 vrp06 rng vdd vss reference_bank_2
xcmp07 vinp vinn ck07 outp07 outn07 vrp07 vrn07 trim07_0 trim07_1 trim07_2 trim07_3 trim07_4 trim07_5 rng vtail vdd vss comparator
xref07 vrn07 vrp07 rng vdd vss reference_bank_1
xcmp08 vinp vinn ck08 outp08 outn08 vrp08 vrn08 trim08_0 trim08_1 trim08_2 trim08_3 trim08_4 trim08_5 rng vtail vdd vss comparator
xref08 vrp08 vrn08 rng vdd vss reference_bank_0
xcmp09 vinp vinn ck09 outp09 outn09 vrp09 vrn09 trim09_0 trim09_1 trim09_2 trim09_3 trim09_4 trim09_5 rng vtail vdd vss comparator
xref09 vrp09 vrn09 rng vdd vss reference_bank_1
xcmp10 vinp vinn ck10 outp10 outn10 vrp10 vrn10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 rng vtail vdd vss comparator
xref10 vrp10 vrn10 rng vdd vss reference_bank_2
xcmp11 vinp vinn ck11 outp11 outn11 vrp11 vrn11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 rng vtail vdd vss comparator
xref11 vrp11 vrn11 rng vdd vss reference_bank_3
xcmp12 vinp vinn ck12 outp12 outn12 vrp12 vrn12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 rng vtail vdd vss comparator
xref12 vrp12 vrn12 rng vdd vss reference_bank_4
xcmp13 vinp vinn ck13 outp13 outn13 vrp13 vrn13 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 rng vtail vdd vss comparator
xref13 vrp13 vrn13 rng vdd vss reference_bank_5
xcmp14 vinp vinn ck14 outp14 outn14 vrp14 vrn14 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 rng vtail vdd vss comparator
xref14 vrp14 vrn14 rng vdd vss reference_bank_6
xcmp15 vinp vinn ck15 outp15 outn15 rng trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 vtail vdd vss comparator_top

* SR latches
xsr01  outp01 outn01 t1 tb1 vdd vss sr_latch
xsr02  outp02 outn02 t2 tb2 vdd vss sr_latch
xsr03  outp03 outn03 t3 tb3 vdd vss sr_latch
xsr04  outp04 outn04 t4 tb4 vdd vss sr_latch
xsr05  outp05 outn05 t5 tb5 vdd vss sr_latch
xsr06  outp06 outn06 t6 tb6 vdd vss sr_latch
xsr07  outp07 outn07 t7 tb7 vdd vss sr_latch
xsr08  outp08 outn08 t8 tb8 vdd vss sr_latch
xsr09  outp09 outn09 t9 tb9 vdd vss sr_latch
xsr10  outp10 outn10 t10 tb10 vdd vss sr_latch
xsr11  outp11 outn11 t11 tb11 vdd vss sr_latch
xsr12  outp12 outn12 t12 tb12 vdd vss sr_latch
xsr13  outp13 outn13 t13 tb13 vdd vss sr_latch
xsr14  outp14 outn14 t14 tb14 vdd vss sr_latch
xsr15  outp15 outn15 t15 tb15 vdd vss sr_latch

* encoder
xenc cke rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 code0 code1 code2 code3 vdd vss encoder

* wire loads
* Input line along the 15 pairs, one clock branch each, and one thermometer
* line each to the encoder.
cwinp  vinp  vss  60f
cwinn  vinn  vss  60f
cwcke  cke   vss  30f
cwck01 ck01 vss 10f
cwck02 ck02 vss 10f
cwck03 ck03 vss 10f
cwck04 ck04 vss 10f
cwck05 ck05 vss 10f
cwck06 ck06 vss 10f
cwck07 ck07 vss 10f
cwck08 ck08 vss 10f
cwck09 ck09 vss 10f
cwck10 ck10 vss 10f
cwck11 ck11 vss 10f
cwck12 ck12 vss 10f
cwck13 ck13 vss 10f
cwck14 ck14 vss 10f
cwck15 ck15 vss 10f
cwt01  t1  vss 5f
cwt02  t2  vss 5f
cwt03  t3  vss 5f
cwt04  t4  vss 5f
cwt05  t5  vss 5f
cwt06  t6  vss 5f
cwt07  t7  vss 5f
cwt08  t8  vss 5f
cwt09  t9  vss 5f
cwt10  t10  vss 5f
cwt11  t11  vss 5f
cwt12  t12  vss 5f
cwt13  t13  vss 5f
cwt14  t14  vss 5f
cwt15  t15  vss 5f

.ends driflash
