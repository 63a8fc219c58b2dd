"""The characterisation of the built cells: the study's benches and sessions (bench, sim), their
figures (measure, study, report), the Liberty (characterise, liberty), the Verilog models
(verilog), pin capacitances (pincap) and the datasheets (datasheet). Its modules read the
generator's descriptions, rules and ports one package up; of the generator's modules, views
takes the Verilog writer and Liberty reader from here and block the study's driver names, and
nothing here imports either."""
