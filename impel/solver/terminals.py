import numpy as np


def channel_current(device, width, vd, vg, vs, vb, law="current"):
    """Current from terminal d to terminal s, in A, for terminal voltages in V.

    The laws take magnitudes referred to the conducting source, so the terminals
    are exchanged where the drain sits on the source side of the channel.
    """
    vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vd, vg, vs, vb)))
    function = getattr(device, law)
    if device.polarity == "n":
        forward = vd >= vs
        source = np.where(forward, vs, vd)
        drain = np.where(forward, vd, vs)
        magnitude = function(vg - source, drain - source, source - vb, w=width)
        return np.where(forward, magnitude, -magnitude)
    forward = vs >= vd
    source = np.where(forward, vs, vd)
    drain = np.where(forward, vd, vs)
    magnitude = function(source - vg, source - drain, vb - source, w=width)
    return np.where(forward, -magnitude, magnitude)


SWAP = [2, 1, 0, 3]  # d g s b with drain and source exchanged


def terminal_matrix(instance, vd, vg, vs, vb):
    """dQi/dVj of one transistor in the terminal order d g s b, in F."""
    vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vd, vg, vs, vb)))
    if instance_polarity(instance) == "n":
        forward = vd >= vs
        source = np.where(forward, vs, vd)
        drain = np.where(forward, vd, vs)
        matrix = instance.matrix(vg - source, drain - source, source - vb)
    else:
        forward = vs >= vd
        source = np.where(forward, vs, vd)
        drain = np.where(forward, vd, vs)
        matrix = instance.matrix(source - vg, source - drain, vb - source)
    exchanged = matrix[..., SWAP, :][..., :, SWAP]
    return np.where(forward[..., None, None], matrix, exchanged)


def instance_polarity(instance):
    polarity = getattr(instance, "polarity", None)
    if polarity:
        return polarity
    model = instance.signature[0]
    return "n" if "nfet" in model else "p"
