// Model instance and pins shared by the model bench's testbenches
real fclk_mhz = 10.0;
real vref = 0.25;
string params = "";
real vdd = 1.2;
real vss = 0.0;
logic clk = 1'b0;
logic rst_n;
logic cancel = 1'b1;
real outp;
real outn;
real period;
integer file;

cobwave dut (
    .vdd   (vdd),
    .vss   (vss),
    .clk   (clk),
    .rst_n (rst_n),
    .cancel(cancel),
    .vrefp (0.6 + 0.5 * vref),
    .vrefn (0.6 - 0.5 * vref),
    .outp  (outp),
    .outn  (outn)
);
