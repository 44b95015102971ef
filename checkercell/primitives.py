from .cells import cmim, diffpair, hvpass, mirror, mosrow, ring, rppd

# every primitive by the name of its range table, with its parameter class
PRIMITIVES = {module.RANGES.primitive: (module, params_class) for module, params_class in (
    (ring, ring.RingParams), (mirror, mirror.MirrorParams), (diffpair, diffpair.DiffpairParams),
    (rppd, rppd.RppdParams), (cmim, cmim.CmimParams), (hvpass, hvpass.HvpassParams),
    (mosrow, mosrow.MosrowParams))}
