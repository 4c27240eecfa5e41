module wakeup_sequencer #(
    parameter int N = 5
) (
    input  logic clk,
    input  logic rst_n,
    output logic valid
);

    localparam int Width = $clog2(N + 1);

    if (N < 1) begin : check_count
        $error("wakeup_sequencer: N must be at least 1, not %0d", N);
    end

    logic               sync_first;
    logic               sync_released;
    logic [Width-1:0]   count;

    // reset synchroniser: asynchronous assert, release after two edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first    <= 1'b0;
            sync_released <= 1'b0;
        end else begin
            sync_first    <= 1'b1;
            sync_released <= sync_first;
        end
    end

    // valid is a flop set on the edge where the count reaches N, so the
    // output never carries a decode glitch from the counter bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            valid <= 1'b0;
        end else if (sync_released && count != Width'(N)) begin
            count <= count + 1'b1;
            valid <= (count == Width'(N - 1));
        end
    end

endmodule
