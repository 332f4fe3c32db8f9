// the host's APB write of one register, for the testbenches of hokan_ctrl: setup phase,
// then the access phase, whose clock edge takes the write; the including module holds
// clk_logic, psel, pwrite, paddr, pwdata and penable
task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge clk_logic);
    #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    penable = 1'b0;
    @(posedge clk_logic);
    #1;
    penable = 1'b1;
    @(posedge clk_logic);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
endtask
