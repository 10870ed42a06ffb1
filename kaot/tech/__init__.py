from kaot.tech import layers, rules
from kaot.tech.rules import RuleError, snap

__all__ = ["layers", "rules", "RuleError", "snap"]
