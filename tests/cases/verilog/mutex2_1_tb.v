// Requests of yamuk__mutex2_1 one at a time, handed over, and rising in one time step.
`timescale 1ns / 1ps

module mutex2_1_tb;
    reg R1 = 0;
    reg R2 = 0;
    wire G1, G2;
    integer failures = 0;

    yamuk__mutex2_1 dut (.R1(R1), .R2(R2), .G1(G1), .G2(G2));

    always @(G1 or G2)
        if (G1 === 1'b1 && G2 === 1'b1) begin
            $display("FAIL: both grants high at %0t", $time);
            failures = failures + 1;
        end

    task check_grants(input g1, input g2, input [8*24-1:0] what);
        if (G1 !== g1 || G2 !== g2) begin
            $display("FAIL: %0s: G1=%b G2=%b, not %b %b", what, G1, G2, g1, g2);
            failures = failures + 1;
        end
    endtask

    initial begin
        #10 check_grants(0, 0, "idle");
        R1 = 1;
        #10 check_grants(1, 0, "R1 alone");
        R2 = 1;
        #10 check_grants(1, 0, "R2 waits");
        R1 = 0;
        #10 check_grants(0, 1, "handed over to R2");
        R2 = 0;
        #10 check_grants(0, 0, "idle again");

        // both requests in one time step: the tie gives x on both grants
        R1 = 1;
        R2 = 1;
        #10 check_grants(1'bx, 1'bx, "tie");
        R2 = 0;
        #10 check_grants(1, 0, "R2 withdrawn");
        R1 = 0;
        #10 check_grants(0, 0, "idle at the end");

        if (failures == 0)
            $display("PASS");
        $finish;
    end
endmodule
