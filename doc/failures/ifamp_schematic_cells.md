# Bias and detector as cells of the IF amplifier's configuration

The IF amplifier's own configuration first listed bias and envdet as cells with `layout = ""`, so that its gain bench keeps the real bias and detector load. The spec row then failed with "bias, envdet has no layout yet", although its figure was met. The configuration now lists ifamp alone, and the bench includes the bias and detector schematics itself.

Shown by `signoff run signoff/ifamp.toml` (spec).
