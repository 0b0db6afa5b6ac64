module logic_nosummary;
    initial begin
        $display("FAIL 0.0 ns, start: the bench stopped before its summary");
        $finish;
    end
endmodule
