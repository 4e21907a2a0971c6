# logic: the trim's least-squares fit took two thirds of the logic

Seen: the first `yosys -p "read_slang rtl/*.sv --top nossclk_ctrl; synth -top nossclk_ctrl; stat"`
printed 4729 cells for the whole logic; with `read_slang --keep-hierarchy` the trim alone
(nossclk_trim) was 2926 cells, the bank search 944, everything else under 800 together.

Cause: the fit's products (n * sum(xy), sum(x) * sum(y), code * count at each window) were written
as combinational multiplications of operands cast to 25 and 22 bits, so synthesis built full-width
array multipliers for values that are needed once per search.

Fix: rtl/nossclk_trim.sv computes every product in one serial shift-and-add multiplier (7 clk
cycles a product; the five products and the 30-cycle divider take under 70 clk cycles after the
search, inside the helper loop's wait). At commit 9b5e280 the trim is 2073 cells and the logic
4009 cells with 519 flip-flops (`make -C rtl synth`, generic Yosys cells, not the kit's). Still
open: the trim's adders (the five sums, the product, the fit's differences, the divider, the
index) are each their own; one shared adder would save more, at the cost of a longer sequence;
its 270 or so flip-flops could share registers; the search's 1077 cells are its parallel
comparisons. Neither is a limit of the specification.

Run: `make -C rtl synth` (prints `cells = N`), and for each block
`yosys -p "read_slang --keep-hierarchy rtl/*.sv --top nossclk_ctrl; synth -top nossclk_ctrl; stat"`.
