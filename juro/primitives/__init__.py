from juro.primitives.cmim_array import cmim_array
from juro.primitives.mirror_array import mirror_array, mos_array
from juro.primitives.npn_array import npn_array
from juro.primitives.rppd_array import rppd_array
from juro.primitives.tap import tap

PRIMITIVES = {
    "npn_array": npn_array,
    "mirror_array": mirror_array,
    "mos_array": mos_array,
    "rppd_array": rppd_array,
    "cmim_array": cmim_array,
    "tap": tap,
}
