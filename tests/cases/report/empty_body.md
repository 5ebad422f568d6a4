# Constraint recheck

