# Patterns that the array compiler draws for the placement-symmetry tests.
# Rows are top row first, inside the compiler's ring of dummies. Without a
# declared pattern, the compiler's own placement of the groups is declared.
# fails holds a phrase of the failure expected; a case without it must pass.

[aabb_bbaa]
groups = { a = 4, b = 4 }
drawn = ["a a b b", "b b a a"]
fails = "second moments of a are"

[aabb_bbaa_as_declared]
groups = { a = 4, b = 4 }
drawn = ["a a b b", "b b a a"]
declared = ["a a b b", "b b a a"]
fails = "least-cost tiling of these counts stands 0"

[owned_rows]
groups = { a = 8, b = 8 }
drawn = ["a a a a", "b b b b", "b b b b", "a a a a"]
fails = "a owns active row 0"

[owned_rows_as_declared]
groups = { a = 8, b = 8 }
drawn = ["a a a a", "b b b b", "b b b b", "a a a a"]
declared = ["a a a a", "b b b b", "b b b b", "a a a a"]
fails = "a owns active row 0"

[not_centred]
groups = { a = 4, b = 4 }
drawn = ["b a b a", "b a b a"]
declared = ["b a b a", "b a b a"]
fails = "the centroid of a is"

[mirrored]
groups = { a = 4, b = 4 }
drawn = ["a b b a", "b a a b"]
declared = ["a b b a", "b a a b"]

[mirrored_4x4]
groups = { a = 8, b = 8 }
drawn = ["a b b a", "b a a b", "b a a b", "a b b a"]
declared = ["a b b a", "b a a b", "b a a b", "a b b a"]

[three_groups]
device = "nmos"
groups = { ref = 4, leg = 4, dn = 4 }
drawn = ["leg ref ref dn", "dn dn leg leg", "ref leg dn ref"]
