// ocs_case_cmp42e even 4-2 compressor model
module ocs_case_cmp42e (A, B, C, D, CIN, SUM, CRY, COUT);
    input A;
    input B;
    input C;
    input D;
    input CIN;
    output SUM;
    output CRY;
    output COUT;

    wire [2:0] count;
    wire parity;

    assign count = A + B + C + D;
    assign parity = A ^ B ^ C ^ D;
    assign SUM = parity ^ CIN;
    assign CRY = parity ? CIN : (count == 3'd4);
    assign COUT = count >= 3'd2;
endmodule
