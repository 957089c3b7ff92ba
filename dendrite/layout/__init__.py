"""Layout writers of the primitive families that carry no transistor."""
