# ==============================================================================
# floorplan.py  device placement shared by netlist and layout
# ==============================================================================
# Kept free of numpy because the layout scripts import it inside KLayout.


def hbt_array(n):
    """Rows of the gm_cell HBT array, top first: A and B sides, D dummies."""
    if int(n) != n or n < 1:
        raise ValueError(f"N must be a whole number of at least 1: {n!r}")

    # two complementary ABBA rows, so each side's centroid is the array's
    first = "".join("A" if k % 4 in (0, 3) else "B" for k in range(n))
    second = first.translate(str.maketrans("AB", "BA"))
    width = n + 2
    return ["D" * width, "D" + first + "D", "D" + second + "D", "D" * width]


def device_counts(rows):
    text = "".join(rows)
    return {kind: text.count(kind) for kind in "ABD"}
