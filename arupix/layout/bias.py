import numpy as np
from laygo2.object.physical import Pin


def mirror_order(reference, output):
    """MPR and MPO units in ABBA order, so that the groups share a centroid and their columns."""
    reference, output = list(reference), list(output)
    order = []
    while reference or output:
        for takes_reference in (True, False, False, True):
            first, second = (reference, output) if takes_reference else (output, reference)
            if first:
                order.append(first.pop(0))
            elif second:
                order.append(second.pop(0))
    return order


def folds(bias):
    """Whether the mirror folds into two rows about its gate row.

    It folds when MPR and MPO have at least two equal units each, so that the gates of the two rows line
    up and share their contacts. With other sizes or counts the poly of the two rows could face each other
    closer than its spacing.
    """
    reference, output = bias.group("MPR"), bias.group("MPO")
    return (len(reference) == len(output) >= 2
            and (reference[0].w_um, reference[0].l_um) == (output[0].w_um, output[0].l_um))


class Rails:
    """Cell box and rails of vrst_bias, for a builder that also sets metal2, metal2_width and track_offset_x."""

    def cell_box(self):
        top = max(list(self.rows.values()) + list(self.upper_rows.values()))
        return self.track_x(self.last_track) + self.track_offset_x, self.track_y(top + 1)

    def draw_rails(self):
        """Metal2 rails across the cell, the lower ones with the port pins, and metal1 straps up to the upper ones."""
        width, _ = self.cell_box()
        half = self.metal2_width // 2
        for name, row in self.rows.items():
            y = self.track_y(row)
            self.rect(self.metal2, 0, y - half, width, y + half)
            self.layout.append(Pin(xy=np.array([[0, y - half], [width, y + half]]), layer=[self.metal2, "pin"],
                                   netname=name, name=f"pin_{name}"))
        for name in ("VDD", "VRST") if self.folded else ():
            y = self.track_y(self.upper_rows[name])
            self.rect(self.metal2, 0, y - half, width, y + half)
            track = self.strap_tracks[name]
            self.met1(track, self.rows[name], self.upper_rows[name])
            self.via1(track, self.rows[name])
            self.via1(track, self.upper_rows[name])
