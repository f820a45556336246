* write-port sources of the function bench, written by benches/write_port.py
Vrstn rstn_drive 0 pwl(0n {vdd_logic} 10n {vdd_logic} 11n 0 100n 0 101n {vdd_logic})
Rrstn rstn_drive rstn 100
Vsen sen_drive 0 pwl(0n {vdd_logic} 4600n {vdd_logic} 4601n 0 5300n 0 5301n {vdd_logic} 6000n {vdd_logic} 6001n 0 6500n 0 6501n {vdd_logic})
Rsen sen_drive sen 100
Vsclk sclk_drive 0 pwl(0n 0 4620n 0 4621n {vdd_logic} 4640n {vdd_logic} 4641n 0 4660n 0 4661n {vdd_logic} 4680n {vdd_logic} 4681n 0 4700n 0 4701n {vdd_logic} 4720n {vdd_logic} 4721n 0 4740n 0 4741n {vdd_logic} 4760n {vdd_logic} 4761n 0 4780n 0 4781n {vdd_logic} 4800n {vdd_logic} 4801n 0 4820n 0 4821n {vdd_logic} 4840n {vdd_logic} 4841n 0 4860n 0 4861n {vdd_logic} 4880n {vdd_logic} 4881n 0 4900n 0 4901n {vdd_logic} 4920n {vdd_logic} 4921n 0 6020n 0 6021n {vdd_logic} 6040n {vdd_logic} 6041n 0 6060n 0 6061n {vdd_logic} 6080n {vdd_logic} 6081n 0 6100n 0 6101n {vdd_logic} 6120n {vdd_logic} 6121n 0 6140n 0 6141n {vdd_logic} 6160n {vdd_logic} 6161n 0 6180n 0 6181n {vdd_logic} 6200n {vdd_logic} 6201n 0 6220n 0 6221n {vdd_logic} 6240n {vdd_logic} 6241n 0 6260n 0 6261n {vdd_logic} 6280n {vdd_logic} 6281n 0 6300n 0 6301n {vdd_logic} 6320n {vdd_logic} 6321n 0)
Rsclk sclk_drive sclk 100
Vsdata sdata_drive 0 pwl(0n 0 4720n 0 4721n {vdd_logic} 4760n {vdd_logic} 4761n 0 4840n 0 4841n {vdd_logic} 6000n {vdd_logic} 6001n 0 6120n 0 6121n {vdd_logic} 6160n {vdd_logic} 6161n 0)
Rsdata sdata_drive sdata 100
