`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int Cases = 4;
    localparam realtime Period = 1000.0;
    localparam realtime Sample = 10.0;

    // clock cases: running, stopped low, stopped high, floating
    localparam logic [Cases-1:0] Stopped = 4'bz100;
    localparam logic [Cases-1:0] AlwaysOn = 4'b0001;

    function automatic string clock_case(int index);
        case (index)
            0: return "running";
            1: return "stopped low";
            2: return "stopped high";
            default: return "floating";
        endcase
    endfunction

    logic tick = 1'b0;
    logic [Cases-1:0] clock_on = AlwaysOn;
    logic [Cases-1:0] rst_n = 'x;
    wire [Cases-1:0] clk;
    wire [Cases-1:0] valid;

    always #(Period / 2) tick = ~tick;

    for (genvar i = 0; i < Cases; i++) begin : cases
        assign clk[i] = clock_on[i] ? tick : Stopped[i];

        wakeup_sequencer dut (
            .clk   (clk[i]),
            .rst_n (rst_n[i]),
            .valid (valid[i])
        );
    end

    // samples on a grid offset from every stimulus edge
    int unknown_outputs = 0;
    int samples [Cases];
    int unknown [Cases];
    logic [Cases-1:0] asserted = '0;

    initial begin
        #(Sample / 2);
        forever begin
            for (int i = 0; i < Cases; i++) begin
                if (rst_n[i] === 1'b0)
                    asserted[i] = 1'b1;
                if (asserted[i]) begin
                    samples[i]++;
                    if ($isunknown(valid[i])) begin
                        unknown[i]++;
                        unknown_outputs++;
                        if (unknown_outputs <= 10)
                            $display("unknown valid (%b) with the clock %s at %0.3f us, rst_n %b",
                                     valid[i], clock_case(i), $realtime / 1000.0, rst_n[i]);
                    end
                end
            end
            #(Sample);
        end
    end

    initial begin
        // reset asserts after power-up with the clocks as they stand
        #1_250 rst_n = '0;

        // release with the clocks still stopped, then start them
        #3_750 rst_n = '1;
        #5_000 clock_on = '1;

        // stop the clocks, then clear and release without them
        #15_000 clock_on = AlwaysOn;
        #2_000 rst_n = '0;
        #3_000 rst_n = '1;
        #3_000 clock_on = '1;
        #12_000;

        for (int i = 0; i < Cases; i++) begin
            $display("clock %s: %0d unknown in %0d samples", clock_case(i), unknown[i], samples[i]);
            if (samples[i] == 0)
                $fatal(1, "reset never asserted with the clock %s", clock_case(i));
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
