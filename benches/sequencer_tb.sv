`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int N = 0,
    parameter int ShiftStep = 3
);

    localparam realtime Period = 1000.0;
    localparam realtime SlewStep = 50.0;
    localparam realtime Settle = 0.1;

    // analog side of the macro
    localparam real FallingTrip = 2.85;
    localparam real RisingTrip = 2.91;
    localparam real Headroom = 2.2;
    localparam real Nominal = 3.3;
    localparam realtime DetectDelay = 1500.5;
    localparam realtime ReleaseDelay = 500.5;
    localparam realtime ReadyDelay = 4000.5;

    real vdd = 0.0;
    logic pd = 1'b0;
    logic core_up;
    logic above_trip = 1'b0;
    logic headroom = 1'b0;
    wire vdd_ok, ready, rst_n;
    logic clk = 1'b0;
    wire valid;

    always @(vdd) begin
        if (vdd < FallingTrip)
            above_trip = 1'b0;
        else if (vdd > RisingTrip)
            above_trip = 1'b1;
        headroom = vdd > Headroom;
    end

    // The inertial delay drops dips shorter than DetectDelay, as the tap's
    // filter does. The half nanosecond keeps every release off a clock edge.
    assign #(ReleaseDelay, DetectDelay) vdd_ok = above_trip && !pd;
    assign #(ReadyDelay, 0) ready = headroom && !pd;
    assign rst_n = core_up ? vdd_ok && ready : 1'bx;  // unknown until the core rail is up

    always #(Period / 2) clk = ~clk;

    wakeup_sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .valid (valid)
    );

    // valid is expected from the (N + 2)th rising edge after the release
    int edges_since_release = 0;
    always @(posedge clk) if (rst_n === 1'b1) edges_since_release++;
    always @(rst_n) edges_since_release = 0;
    wire expected = rst_n === 1'b1 && edges_since_release >= N + 2;

    // comparison
    int failures = 0;
    int shift = 0;
    logic armed = 1'b0;
    always @(negedge rst_n) armed = 1'b1;

    task automatic check(string moment);
        if (armed && valid !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch %s at %0.4f us, shift %0d ns: valid %b, expected %b",
                         moment, $realtime / 1000.0, shift, valid, expected);
        end
    endtask

    always @(posedge clk) #(Settle) check("after a clock edge");
    always @(rst_n) #(Settle) check("after an rst_n edge");
    always @(valid) #(Settle) check("after a valid edge");

    // coverage
    int releases = 0;
    int short_pulses = 0;
    int valid_rises = 0;
    realtime fell_at = 0.0;
    realtime released_at = 0.0;
    realtime last_clock = -Period;
    realtime nearest_after = Period;
    realtime nearest_before = Period;
    logic waiting = 1'b0;

    always @(negedge rst_n) fell_at = $realtime;
    always @(posedge expected) valid_rises++;

    always @(posedge rst_n) begin
        releases++;
        released_at = $realtime;
        waiting = 1'b1;
        if (released_at - fell_at < Period)
            short_pulses++;
        if (released_at - last_clock < nearest_before)
            nearest_before = released_at - last_clock;
    end

    always @(posedge clk) begin
        last_clock = $realtime;
        if (waiting && last_clock - released_at < nearest_after)
            nearest_after = last_clock - released_at;
        waiting = 1'b0;
    end

    // supply profile
    task automatic slew(real target, realtime duration);
        real start = vdd;
        int steps = int'(duration / SlewStep);
        for (int i = 1; i <= steps; i++) begin
            #(SlewStep);
            vdd = start + (target - start) * i / steps;
        end
    endtask

    task automatic dip(real level, realtime width);
        vdd = level;
        #(width);
        vdd = Nominal;
    endtask

    task automatic profile();
        // power-up
        slew(Nominal, 20_000);
        #12_000;

        // dip under a clock period, filtered
        dip(2.5, 400);
        #10_000;

        // dip just past the detection delay, for a reset pulse under a clock period
        dip(2.5, 1_700);
        #12_000;

        // brown-out again while counting
        dip(2.5, 2_000);
        #3_000;
        dip(2.5, 2_000);
        #12_000;

        // long brown-out below the trip point
        slew(2.6, 5_000);
        #40_000;
        slew(Nominal, 5_000);
        #12_000;

        // deep brown-out that drops ready
        slew(0.8, 2_000);
        #10_000;
        slew(Nominal, 10_000);
        #14_000;

        // power-down pin
        pd = 1'b1;
        #10_000;
        pd = 1'b0;
        #14_000;

        // power-down
        slew(0.0, 20_000);
        #5_000;
    endtask

    initial begin
        if (N < 1)
            $fatal(1, "N must be given from the design, not %0d", N);
        #5 core_up = 1'b1;

        for (shift = 0; shift < Period; shift += ShiftStep) begin
            #(Period - $time % longint'(Period) + shift);
            profile();
        end

        $display("%0d runs, %0d releases, %0d reset pulses under a clock period, %0d valid rises expected",
                 (int'(Period) + ShiftStep - 1) / ShiftStep, releases, short_pulses, valid_rises);
        $display("nearest clock edge %0.1f ns after and %0.1f ns before a release",
                 nearest_after, nearest_before);
        if (valid_rises == 0 || short_pulses == 0 || nearest_after > 5.0 || nearest_before > 5.0)
            $fatal(1, "the stimulus missed its own coverage");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
