* write-port sources of the function bench, written by benches/write_port.py
Vrstn rstn_drive 0 pwl(0n {vdd_logic} 10n {vdd_logic} 11n 0 100n 0 101n {vdd_logic})
Rrstn rstn_drive rstn 100
Vsen sen_drive 0 pwl(0n {vdd_logic} 4600n {vdd_logic} 4601n 0 5300n 0 5301n {vdd_logic} 5900n {vdd_logic} 5901n 0 6400n 0 6401n {vdd_logic})
Rsen sen_drive sen 100
Vsclk sclk_drive 0 pwl(0n 0 4620n 0 4621n {vdd_logic} 4640n {vdd_logic} 4641n 0 4660n 0 4661n {vdd_logic} 4680n {vdd_logic} 4681n 0 4700n 0 4701n {vdd_logic} 4720n {vdd_logic} 4721n 0 4740n 0 4741n {vdd_logic} 4760n {vdd_logic} 4761n 0 4780n 0 4781n {vdd_logic} 4800n {vdd_logic} 4801n 0 4820n 0 4821n {vdd_logic} 4840n {vdd_logic} 4841n 0 4860n 0 4861n {vdd_logic} 4880n {vdd_logic} 4881n 0 4900n 0 4901n {vdd_logic} 4920n {vdd_logic} 4921n 0 5920n 0 5921n {vdd_logic} 5940n {vdd_logic} 5941n 0 5960n 0 5961n {vdd_logic} 5980n {vdd_logic} 5981n 0 6000n 0 6001n {vdd_logic} 6020n {vdd_logic} 6021n 0 6040n 0 6041n {vdd_logic} 6060n {vdd_logic} 6061n 0 6080n 0 6081n {vdd_logic} 6100n {vdd_logic} 6101n 0 6120n 0 6121n {vdd_logic} 6140n {vdd_logic} 6141n 0 6160n 0 6161n {vdd_logic} 6180n {vdd_logic} 6181n 0 6200n 0 6201n {vdd_logic} 6220n {vdd_logic} 6221n 0)
Rsclk sclk_drive sclk 100
Vsdata sdata_drive 0 pwl(0n 0 4720n 0 4721n {vdd_logic} 4760n {vdd_logic} 4761n 0 4840n 0 4841n {vdd_logic} 5900n {vdd_logic} 5901n 0 6020n 0 6021n {vdd_logic} 6060n {vdd_logic} 6061n 0)
Rsdata sdata_drive sdata 100
