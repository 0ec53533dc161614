corner   tt_025C_1v80
process  tt
vdd      1.8
temp     25
options  {gmin=1e-15}
slews    {0.01 0.05 0.2}
loads    {0.0005 0.002 0.008 0.03}
cells    {inv_1 nand2_1 fill_1}
