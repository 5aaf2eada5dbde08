* divider: div2 clocking the divide-by-11/12/13 counter, so N is 22, 24 or 26 from clk to div
* nsel[1:0] = 0, 1, 2 selects N = 22, 24, 26. The counter corrects itself within 7 rising edges of half
* from any state; rst_n low over at least 7 rising edges of half, with the oscillator running, holds div
* high in the state just after its rising edge, so div next rises on the N/2-th rising edge of half after
* the release, a whole divider period later
* the nets between the leaves carry their wire loads inside the leaves

.subckt divider vdd vss clk nsel1 nsel0 rst_n div divb
xdiv2 vdd vss clk half halfb div2
xcounter vdd vss half nsel1 nsel0 rst_n q3 counter
xdivout vdd vss q3 div divb divout
.ends divider
