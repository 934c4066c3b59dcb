# A lower limit at two corners, judged by the energy bench of INV_X1.
[[spec]]
name = "inv_x1_energy_floor_corners"
figure = "inv_x1_energy.vdd33_fj"
min = 45
unit = "fJ"
corners = ["typ", "slow"]

[[bench]]
name = "inv_x1_energy"
command = "${PYTHON_EXE:-python3} -m nuxio.energy INV_X1"
cell = ["INV_X1", "sg13g2_inv_1"]
