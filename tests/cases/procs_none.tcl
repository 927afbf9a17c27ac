# Values and no proc

namespace eval none {
    variable total 0
}
