* Test-pin multiplexer: one level shifter and two NMOS test gates per conveyor

.subckt test_mux sel0 sel1 sel2 sel3 x1 y1 x2 y2 x3 y3 x4 y4 test_x test_y vdda vddd vss

* SELECT LEVEL SHIFTERS
xls0 sel0 en0 enb0 vdda vddd vss lvl_shift
xls1 sel1 en1 enb1 vdda vddd vss lvl_shift
xls2 sel2 en2 enb2 vdda vddd vss lvl_shift
xls3 sel3 en3 enb3 vdda vddd vss lvl_shift

* X AND Y GATES
* Each gate needs only en, so the shifters' complementary outputs are left open
xgx0 x1 test_x en0 vss tgate
xgy0 y1 test_y en0 vss tgate
xgx1 x2 test_x en1 vss tgate
xgy1 y2 test_y en1 vss tgate
xgx2 x3 test_x en2 vss tgate
xgy2 y3 test_y en2 vss tgate
xgx3 x4 test_x en3 vss tgate
xgy3 y4 test_y en3 vss tgate
.ends test_mux
