// Supplies, pins and the model instance of a testbench
// Included in the body of a testbench that has the parameters VDD and VDDD
// and declares mode itself.

real  vdd = VDD;
real  vss = 0.0;
real  vddd = VDDD;
real  inp;
real  ref_out, aout, fout;
logic clk4k = 1'b0;
logic clk10k = 1'b0;
logic rstn = 1'b0;

// model parameters come from the bench's generated defparam module
chopamp dut (
    .vdd(vdd), .vss(vss), .vddd(vddd), .inp(inp), .ref_out(ref_out), .aout(aout),
    .fout(fout), .clk4k(clk4k), .clk10k(clk10k), .mode(mode), .rstn(rstn)
);
