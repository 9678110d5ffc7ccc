* flutail top

.subckt flutail VDD VSS INP INN VCM IBIAS EN CLK OUT RDY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

xanalog VDD VSS IBIAS EN VCM INP INN cal eq TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RDY cmp OUT flutail_analog

xdigital VDD VSS CLK EN cmp cal eq TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RDY flutail_digital

.ends
