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


# DC CURRENTS
FLOW_TERMINALS = {
    "channel": ("drain", "source"),
    "gidl": ("drain", "bulk"),
    "gisl": ("source", "bulk"),
    "junction_drain": ("drain", "bulk"),
    "junction_source": ("source", "bulk"),
}
KINDS = {"channel": "channel", "gidl": "gidl", "gisl": "gidl", "junction_drain": "junction", "junction_source": "junction"}


def device_flows(device, instance, width, vd, vg, vs, vb):
    """Currents of one transistor at DC in A, each from the first terminal of FLOW_TERMINALS to the second.

    The channel alone where instance is None; with the instance signature's law, also
    GIDL, GISL and both junctions.
    """
    flows = {"channel": channel_current(device, width, vd, vg, vs, vb)}
    if instance is None:
        return flows
    sign = 1.0 if device.polarity == "n" else -1.0
    vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vd, vg, vs, vb)))
    flows["gidl"] = sign * device.gidl(sign * (vd - vg), sign * (vd - vb), width)
    flows["gisl"] = sign * device.gidl(sign * (vs - vg), sign * (vs - vb), width)
    flows["junction_drain"] = sign * instance.junction(sign * (vd - vb), "drain")
    flows["junction_source"] = sign * instance.junction(sign * (vs - vb), "source")
    return flows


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
    reverse = getattr(instance, "reverse_matrix", None)
    backward = matrix if reverse is None else reverse.matrix(vgs, vds, vsb)
    exchanged = backward[..., SWAP, :][..., :, SWAP]
    return np.where(forward[..., None, None], matrix, exchanged)


def instance_polarity(instance):
    polarity = getattr(instance, "polarity", None)
    if polarity:
        return polarity
    model = instance.signature[0]
    return "n" if "nfet" in model else "p"
