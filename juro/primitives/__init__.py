from juro.primitives.npn_array import npn_array

PRIMITIVES = {
    "npn_array": npn_array,
}
