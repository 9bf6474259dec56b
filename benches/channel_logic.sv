// Channel logic with a progress count

`timescale 1ns / 1ps

module channel_logic (
    input  logic CLK,
    input  logic EN,
    input  logic OK,
    output logic BIAS_EN,
    output logic AMP_EN,
    output logic LOOP_EN,
    output logic READY
);

    integer periods = 0;

    sequencer logic_under_test (
        .CLK(CLK),
        .EN(EN),
        .OK(OK),
        .BIAS_EN(BIAS_EN),
        .AMP_EN(AMP_EN),
        .LOOP_EN(LOOP_EN),
        .READY(READY)
    );

    // report every twentieth clock period
    // ngspice runs one Icarus simulation a process, so the count shares the sequencer's.
    always @(posedge CLK) begin
        periods = periods + 1;
        if (periods % 20 == 0) begin
            $display("progress: period %0d", periods);
            $fflush;
        end
    end

endmodule
