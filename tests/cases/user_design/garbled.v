// -----------------------------------------------------------------------------
// garbled.v
// Design file cut off inside an expression
// -----------------------------------------------------------------------------

module garbled (a, b, y);

    input  a;
    input  b;
    output y;

    assign y = ~(a &
