* write-port sources of the function bench, written by benches/write_port.py
Vrstn rstn_drive 0 pwl(0n {vdd_logic} 10n {vdd_logic} 11n 0 100n 0 101n {vdd_logic})
Rrstn rstn_drive rstn 100
Vsen sen_drive 0 pwl(0n {vdd_logic} 4900n {vdd_logic} 4901n 0 5300n 0 5301n {vdd_logic} 5340n {vdd_logic} 5341n 0 5680n 0 5681n {vdd_logic})
Rsen sen_drive sen 100
Vsclk sclk_drive 0 pwl(0n 0 4920n 0 4921n {vdd_logic} 4940n {vdd_logic} 4941n 0 4960n 0 4961n {vdd_logic} 4980n {vdd_logic} 4981n 0 5000n 0 5001n {vdd_logic} 5020n {vdd_logic} 5021n 0 5040n 0 5041n {vdd_logic} 5060n {vdd_logic} 5061n 0 5080n 0 5081n {vdd_logic} 5100n {vdd_logic} 5101n 0 5120n 0 5121n {vdd_logic} 5140n {vdd_logic} 5141n 0 5160n 0 5161n {vdd_logic} 5180n {vdd_logic} 5181n 0 5200n 0 5201n {vdd_logic} 5220n {vdd_logic} 5221n 0 5360n 0 5361n {vdd_logic} 5380n {vdd_logic} 5381n 0 5400n 0 5401n {vdd_logic} 5420n {vdd_logic} 5421n 0 5440n 0 5441n {vdd_logic} 5460n {vdd_logic} 5461n 0 5480n 0 5481n {vdd_logic} 5500n {vdd_logic} 5501n 0 5520n 0 5521n {vdd_logic} 5540n {vdd_logic} 5541n 0 5560n 0 5561n {vdd_logic} 5580n {vdd_logic} 5581n 0 5600n 0 5601n {vdd_logic} 5620n {vdd_logic} 5621n 0 5640n 0 5641n {vdd_logic} 5660n {vdd_logic} 5661n 0)
Rsclk sclk_drive sclk 100
Vsdata sdata_drive 0 pwl(0n 0 5020n 0 5021n {vdd_logic} 5060n {vdd_logic} 5061n 0 5140n 0 5141n {vdd_logic} 5340n {vdd_logic} 5341n 0 5460n 0 5461n {vdd_logic} 5500n {vdd_logic} 5501n 0)
Rsdata sdata_drive sdata 100
