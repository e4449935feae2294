import numpy as np


def channel_current(device, width, vd, vg, vs, vb, law="current"):
    """Current from terminal d to terminal s, in A, for terminal voltages in V.

    The laws take magnitudes referred to the conducting source, so the terminals
    are exchanged where the drain sits on the source side of the channel.
    """
    vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vd, vg, vs, vb)))
    sign = 1.0 if device.polarity == "n" else -1.0
    forward, vgs, vds, vsb = oriented(sign, vd, vg, vs, vb)
    magnitude = getattr(device, law)(vgs, vds, vsb, w=width)
    return np.where(forward, sign * magnitude, -sign * magnitude)


def oriented(sign, vd, vg, vs, vb):
    """Source-referred magnitudes, with drain and source exchanged where the channel runs backwards.

    sign is 1 for an nfet and -1 for a pfet, whose magnitudes are taken from the source down.
    """
    forward = sign * (vd - vs) >= 0.0
    source = np.where(forward, vs, vd)
    drain = np.where(forward, vd, vs)
    return forward, sign * (vg - source), sign * (drain - source), sign * (source - vb)


SWAP = [2, 1, 0, 3]  # d g s b with drain and source exchanged


def terminal_matrix(instance, vd, vg, vs, vb):
    """dQi/dVj of one transistor in the terminal order d g s b, in F."""
    vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vd, vg, vs, vb)))
    sign = 1.0 if instance_polarity(instance) == "n" else -1.0
    forward, vgs, vds, vsb = oriented(sign, vd, vg, vs, vb)
    matrix = instance.matrix(vgs, vds, vsb)
    exchanged = matrix[..., SWAP, :][..., :, SWAP]
    return np.where(forward[..., None, None], matrix, exchanged)


def instance_polarity(instance):
    polarity = getattr(instance, "polarity", None)
    if polarity:
        return polarity
    model = instance.signature[0]
    return "n" if "nfet" in model else "p"
