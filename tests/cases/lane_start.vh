localparam START_CODE = 0;
