// inv, nand2 and inv in a row; the last load lies in the last load interval
module chain (in, side, out);
    input in;
    input side;
    output out;
    wire first;
    wire second;
    inv u1 (.A(in), .Y(first));
    nand2 u2 (.A(first), .B(side), .Y(second));
    inv u3 (.A(second), .Y(out));
endmodule
