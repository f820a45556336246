* write-port sources of the function bench, written by benches/write_port.py
Vrstn rstn_drive 0 pwl(0n {vdd_logic} 10n {vdd_logic} 11n 0 100n 0 101n {vdd_logic})
Rrstn rstn_drive rstn 100
Vsen sen_drive 0 pwl(0n {vdd_logic} 4900n {vdd_logic} 4901n 0 5300n 0 5301n {vdd_logic} 5350n {vdd_logic} 5351n 0 5700n 0 5701n {vdd_logic})
Rsen sen_drive sen 100
Vsclk sclk_drive 0 pwl(0n 0 4920n 0 4921n {vdd_logic} 4940n {vdd_logic} 4941n 0 4960n 0 4961n {vdd_logic} 4980n {vdd_logic} 4981n 0 5000n 0 5001n {vdd_logic} 5020n {vdd_logic} 5021n 0 5040n 0 5041n {vdd_logic} 5060n {vdd_logic} 5061n 0 5080n 0 5081n {vdd_logic} 5100n {vdd_logic} 5101n 0 5120n 0 5121n {vdd_logic} 5140n {vdd_logic} 5141n 0 5160n 0 5161n {vdd_logic} 5180n {vdd_logic} 5181n 0 5200n 0 5201n {vdd_logic} 5220n {vdd_logic} 5221n 0 5370n 0 5371n {vdd_logic} 5390n {vdd_logic} 5391n 0 5410n 0 5411n {vdd_logic} 5430n {vdd_logic} 5431n 0 5450n 0 5451n {vdd_logic} 5470n {vdd_logic} 5471n 0 5490n 0 5491n {vdd_logic} 5510n {vdd_logic} 5511n 0 5530n 0 5531n {vdd_logic} 5550n {vdd_logic} 5551n 0 5570n 0 5571n {vdd_logic} 5590n {vdd_logic} 5591n 0 5610n 0 5611n {vdd_logic} 5630n {vdd_logic} 5631n 0 5650n 0 5651n {vdd_logic} 5670n {vdd_logic} 5671n 0)
Rsclk sclk_drive sclk 100
Vsdata sdata_drive 0 pwl(0n 0 5020n 0 5021n {vdd_logic} 5060n {vdd_logic} 5061n 0 5140n 0 5141n {vdd_logic} 5350n {vdd_logic} 5351n 0 5470n 0 5471n {vdd_logic} 5510n {vdd_logic} 5511n 0)
Rsdata sdata_drive sdata 100
