// Reset test for quad_ctrl: counts output bits left X or Z by reset, with the clock stopped and running.

`timescale 1ns / 1ps

module quad_ctrl_reset;

    localparam real HALF_PERIOD_NS = 25.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       burst = 1'b1;
    logic [4:0] trim_code = 5'b10110;
    logic       pd, ready;
    logic [4:0] trim;
    int         unknown_outputs = 0;
    int         checks = 0;

    quad_ctrl dut (.clk, .rst_n, .burst, .trim_code, .pd, .trim, .ready);

    always #(HALF_PERIOD_NS) if (clock_on) clk = !clk;

    task automatic check(input string when);
        logic [6:0] outputs;
        outputs = {pd, trim, ready};
        checks++;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("unknown output bit %0d of {pd, trim, ready} %s: %b", bit_index, when, outputs);
            end
    endtask

    initial begin
        // Reset comes after a known high level, because an X to 0 change at time 0 can be
        // missed by an always_ff that is not yet waiting on its negedge.
        #10 rst_n = 1'b0;
        #10 burst = 1'b0;

        // clock stopped
        #20 check("in reset, clock stopped");
        rst_n = 1'b1;
        #40 check("after reset, clock stopped");

        // clock running through reset
        clock_on = 1'b1;
        #200 rst_n = 1'b0;
        #10 check("in reset, clock running");
        #200 check("in reset after 4 cycles, clock running");
        rst_n = 1'b1;
        #200 check("after reset, clock running");

        // a whole burst after reset, then reset inside the next
        burst = 1'b1;
        #2500 check("awake");
        burst = 1'b0;
        #10 check("after the request fell");
        #100 burst = 1'b1;
        #500 rst_n = 1'b0;
        #10 check("reset inside a wake-up");
        #100 rst_n = 1'b1;
        burst = 1'b0;
        #100 check("after the second reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
